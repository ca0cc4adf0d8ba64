# benchmark, run by hand: tclsh tests/sar_speed.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require gledac

set p {2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1}
set analog [lmap value [lrange $p 1 end] {expr {double($value)}}]
set offsets [lrepeat 15 0.0]

set start [clock microseconds]
set counts [::gledac::sar::ramp 12 $analog $p $offsets 64]
set tcl_seconds [expr {([clock microseconds] - $start) / 1e6}]

set script {
import sys, time
import numpy as np
p = [int(v) for v in sys.argv[1].split()]
points = 64
half = 1 << 11
start = time.perf_counter()
x = -half + (np.arange(4096 * points) + 0.5) / points
estimate = np.zeros_like(x)
code = np.full(x.shape, p[0], dtype=np.int64)
for weight in p[1:]:
    up = x > estimate
    estimate += np.where(up, weight, -weight)
    code += np.where(up, weight, -weight)
code -= ~(x > estimate)
counts = np.bincount(code[(code >= 0) & (code < 4096)], minlength=4096)
seconds = time.perf_counter() - start
print(seconds, " ".join(str(c) for c in counts))
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set output [exec $python -c $script $p]
set numpy_seconds [lindex $output 0]
set same [expr {[lrange $output 1 end] eq $counts}]

puts [format "tcl_seconds = %.3f" $tcl_seconds]
puts [format "numpy_seconds = %.4f" $numpy_seconds]
puts [format "ratio = %.0f" [expr {$tcl_seconds / $numpy_seconds}]]
puts "same_histogram = [expr {$same ? "yes" : "no"}]"
