#!/usr/bin/env python3
import time

import numpy as np

EPS0 = 8.8541878128  # aF/um

# one oxide of 4.1 from Metal1 to TopMetal2 (parasitics/itf/sg13g2_typ.itf
# of the kit's libs.tech, lines 22 to 36); its nitride and field oxide lie
# 4 um below Metal4 and are left out
ER = 4.1

# site pitch and Metal4 bar of the array, in um
PITCH = 2.59
BAR = 0.45

# bottom and top of each metal in um (klayout/tech/d25/sg13g2_beol.lyd25 of
# the kit's libs.tech, lines 78 to 84); the model ends 1 um above TopMetal1
METAL4 = (4.06, 4.55)
METAL5 = (5.09, 5.58)
TOPMETAL1 = (6.43, 8.43)
TOP = 9.43

# Magic's plates of TopMetal1 over Metal4 and Metal5 in aF/um2
# (magic/ihp-sg13g2-extract.tech, lines 433 and 438): 4.1 eps0 over 1.88 um
# and over 0.85 um
MAGIC_TM1_M4 = 19.309
MAGIC_TM1_M5 = 42.708

SUBSTRATE, TM1, M4, M5 = 1, 2, 3, 4


def axis(breaks, steps):
    points = [breaks[0]]
    for start, end, step in zip(breaks[:-1], breaks[1:], steps):
        count = max(1, int(np.ceil((end - start) / step - 1e-9)))
        points.extend(np.linspace(start, end, count + 1)[1:])
    return np.array(points)


def widths(points):
    spacing = np.diff(points)
    return np.concatenate(([0.0], spacing)) / 2 + np.concatenate((spacing, [0.0])) / 2


# One cross-section, gaps taken as infinitely long: TopMetal1 at 1 V, the
# Metal4 bar, the Metal5 islands and the substrate at 0 V, Neumann at the
# top. The half cell runs from the gap centre (x = 0) to the island centre,
# both symmetry planes, so every charge is doubled to give one pitch. The
# step h holds across x and from 0.2 um below Metal4 up to TopMetal1.
def solve(h, gap, bar):
    half = PITCH / 2
    edges = sorted({0.0, bar / 2, half} | ({gap / 2} if gap else set()))
    x = axis(edges, [h] * (len(edges) - 1))
    z = axis([0.0, METAL4[0] - 0.2, *METAL4, *METAL5, *TOPMETAL1, TOP],
             [5 * h, h, h, h, h, h, 5 * h, 5 * h])
    zz, xx = np.meshgrid(z, x, indexing="ij")
    tol = 1e-9

    # conductors
    label = np.zeros(zz.shape, dtype=int)
    label[0, :] = SUBSTRATE
    label[(zz >= TOPMETAL1[0] - tol) & (zz <= TOPMETAL1[1] + tol)] = TM1
    label[(zz >= METAL4[0] - tol) & (zz <= METAL4[1] + tol) & (xx <= bar / 2 + tol)] = M4
    if gap is not None:
        label[(zz >= METAL5[0] - tol) & (zz <= METAL5[1] + tol) & (xx >= gap / 2 - tol)] = M5
    fixed = label > 0
    free = ~fixed

    # conductances of the finite-volume stencil
    across = widths(z)[:, None] / np.diff(x)[None, :]
    along = widths(x)[None, :] / np.diff(z)[:, None]

    def apply(u):
        out = np.zeros_like(u)
        flow = across * (u[:, :-1] - u[:, 1:])
        out[:, :-1] += flow
        out[:, 1:] -= flow
        flow = along * (u[:-1, :] - u[1:, :])
        out[:-1, :] += flow
        out[1:, :] -= flow
        return out

    diagonal = np.zeros(zz.shape)
    diagonal[:, :-1] += across
    diagonal[:, 1:] += across
    diagonal[:-1, :] += along
    diagonal[1:, :] += along

    # preconditioned conjugate gradient on the free nodes
    u = np.where(label == TM1, 1.0, 0.0)
    residual = np.where(free, -apply(u), 0.0)
    target = 1e-10 * np.sqrt(np.sum(residual ** 2))
    step = np.where(free, residual / diagonal, 0.0)
    direction = step.copy()
    rho = np.sum(residual * step)
    for iteration in range(20000):
        product = np.where(free, apply(direction), 0.0)
        alpha = rho / np.sum(direction * product)
        u += alpha * direction
        residual -= alpha * product
        if np.sqrt(np.sum(residual ** 2)) < target:
            break
        step = np.where(free, residual / diagonal, 0.0)
        rho, previous = np.sum(residual * step), rho
        direction = step + rho / previous * direction

    flux = apply(u)
    charge = {name: 2 * EPS0 * ER * flux[label == name].sum() for name in (TM1, M4, M5, SUBSTRATE)}
    return charge, iteration, u.size


def report(name, value, unit=""):
    text = f"{value:.5g}" if isinstance(value, float) else str(value)
    print(f"{name} = {text} {unit}".rstrip())


start = time.time()
for h in (0.01, 0.005):
    tag = f"h{h:g}"
    report(f"grid_{tag}", h, "um")

    # plate checks with full sheets
    charge, _, _ = solve(h, 0.0, PITCH)
    report(f"plate_tm1_m5_{tag}", -charge[M5] / PITCH, "aF/um2")
    charge, _, _ = solve(h, None, PITCH)
    report(f"plate_tm1_m4_{tag}", -charge[M4] / PITCH, "aF/um2")

    # Metal4 bar with no Metal5
    charge, _, _ = solve(h, None, BAR)
    report(f"tm1_m4_bar_nometal5_{tag}", -charge[M4], "aF/um")

    # gap sweep
    for gap in (0.24, 0.5, 1.0, 2.0):
        charge, iterations, nodes = solve(h, gap, BAR)
        report(f"tm1_m4_gap{gap:g}_{tag}", -charge[M4], "aF/um")
        report(f"tm1_m5_gap{gap:g}_{tag}", -charge[M5], "aF/um")
        report(f"tm1_substrate_gap{gap:g}_{tag}", -charge[SUBSTRATE], "aF/um")
        report(f"magic_fraction_gap{gap:g}_{tag}", -charge[M4] / (MAGIC_TM1_M4 * min(gap, BAR)))
        report(f"nodes_gap{gap:g}_{tag}", nodes)
        report(f"iterations_gap{gap:g}_{tag}", iterations)

report("magic_plate_tm1_m4", MAGIC_TM1_M4, "aF/um2")
report("magic_plate_tm1_m5", MAGIC_TM1_M5, "aF/um2")
report("magic_tm1_m4_bar_nometal5", MAGIC_TM1_M4 * BAR, "aF/um")
report("magic_tm1_m4_gap0.24", MAGIC_TM1_M4 * 0.24, "aF/um")
report("magic_tm1_m5_gap0.24", MAGIC_TM1_M5 * (PITCH - 0.24), "aF/um")
report("run_time", time.time() - start, "s")
