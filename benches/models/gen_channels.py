#!/usr/bin/env python3
"""Write the bench channels as RLGC ladders with skin and dielectric branches.

Each channel is a lossy ladder carrying the loss, optional via stubs, and a
lossless T line carrying the rest of the delay.  The loss scale is solved so
that the insertion loss at 7 GHz, ports terminated in z0, hits the target.
python3 benches/models/gen_channels.py [OUT_FOLDER], by default beside this script.
"""

import os
import sys

import numpy as np

Z0 = 45.0
F_FIT = 7e9
F_CUTOFF = 70e9

# skin: series R || L branches, corners log spaced (Hz)
SKIN_CORNERS = 0.3e9 * 3.0 ** np.arange(6)
# dielectric: shunt R + C branches, corners log spaced (Hz)
DIEL_CORNERS = 0.5e9 * 3.0 ** np.arange(6)
FIT_BAND = (0.5e9, 40e9)

CHANNELS = [
    # name, target dB at 7 GHz, total delay, ladder delay, dc resistance, stubs
    dict(name="channel9", target_db=9.5, delay=400e-12, ladder_delay=200e-12,
         r_dc=1.2, stubs=True, about="60 mm of package and board, a via stub at each end"),
    dict(name="channel3", target_db=3.25, delay=170e-12, ladder_delay=80e-12,
         r_dc=0.5, stubs=False, about="25 mm of package and board, soldered down"),
    dict(name="channel11", target_db=11.5, delay=480e-12, ladder_delay=240e-12,
         r_dc=1.4, stubs=True, about="72 mm of package and board, a via stub at each end"),
]

# via stub: open lossy line, quarter wave notch near 1 / (4 * STUB_DELAY)
STUB_DELAY = 7e-12
STUB_Z = 40.0
STUB_SECTIONS = 4
STUB_R = 3.0


def fit_branches(corners, target, freqs):
    """Non-negative weights w so that sum w_k x^2 / (1 + x^2), x = f / f_k, meets target."""
    x = freqs[:, None] / corners[None, :]
    basis = x**2 / (1 + x**2) / target[:, None]
    active = np.ones(len(corners), bool)
    while True:
        w = np.zeros(len(corners))
        w[active] = np.linalg.lstsq(basis[:, active], np.ones(len(freqs)), rcond=None)[0]
        if (w >= 0).all():
            return corners[w > 0], w[w > 0]
        active &= w > 0


FREQS_FIT = np.geomspace(*FIT_BAND, 200)
SKIN_CORNERS, SKIN_W = fit_branches(SKIN_CORNERS, np.sqrt(FREQS_FIT / F_FIT), FREQS_FIT)
DIEL_CORNERS, DIEL_W = fit_branches(DIEL_CORNERS, FREQS_FIT / F_FIT, FREQS_FIT)


def section_values(ch, scale):
    """Element values of one ladder section for a loss scale (nepers at 7 GHz, skin and dielectric each)."""
    n = ch["sections"]
    tau = ch["ladder_delay"] / n
    # the ladder's loss is split evenly between skin and dielectric at 7 GHz,
    # so r/(wl) = g/(wc) there and the ladder stays near z0 (heaviside)
    r7 = 2 * Z0 * scale / n
    g7 = 2 * scale / Z0 / n
    skin_r = r7 * SKIN_W
    skin_l = skin_r / (2 * np.pi * SKIN_CORNERS)
    diel_g = g7 * DIEL_W
    diel_c = diel_g / (2 * np.pi * DIEL_CORNERS)
    w7 = 2 * np.pi * F_FIT
    # main l and c are reduced by what the branches add at 7 GHz
    x_skin = w7 / (2 * np.pi * SKIN_CORNERS)
    l_add = np.sum(skin_l / (1 + x_skin**2))
    x_diel = w7 / (2 * np.pi * DIEL_CORNERS)
    c_add = np.sum(diel_c / (1 + x_diel**2))
    return dict(r=ch["r_dc"] / n, l=Z0 * tau - l_add, c=tau / Z0 - c_add,
                skin_r=skin_r, skin_l=skin_l, diel_r=1 / diel_g, diel_c=diel_c)


def abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * z, one]])


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * y], [y, one]])


def cascade(a, b):
    return np.einsum("ijf,jkf->ikf", a, b)


def stub_admittance(f):
    w = 2 * np.pi * f
    tau = STUB_DELAY / STUB_SECTIONS
    z = STUB_R / STUB_SECTIONS + 1j * w * STUB_Z * tau
    y = 1j * w * tau / STUB_Z
    m = abcd_series(z)
    m = cascade(m, abcd_shunt(y))
    total = m
    for _ in range(STUB_SECTIONS - 1):
        total = cascade(total, m)
    # open end: y_in = c / a
    return total[1, 0] / total[0, 0]


def channel_abcd(ch, scale, f):
    w = 2 * np.pi * f
    v = section_values(ch, scale)
    z = v["r"] + 1j * w * v["l"]
    for rk, lk in zip(v["skin_r"], v["skin_l"]):
        z = z + 1 / (1 / rk + 1 / (1j * w * lk))
    y = 1j * w * v["c"]
    for rk, ck in zip(v["diel_r"], v["diel_c"]):
        y = y + 1 / (rk + 1 / (1j * w * ck))
    m = cascade(abcd_series(z), abcd_shunt(y))
    total = m
    for _ in range(ch["sections"] - 1):
        total = cascade(total, m)
    if ch["stubs"]:
        total = cascade(total, abcd_shunt(stub_admittance(f)))
    td = ch["delay"] - ch["ladder_delay"]
    line = np.array([[np.cos(w * td), 1j * Z0 * np.sin(w * td)],
                     [1j * np.sin(w * td) / Z0, np.cos(w * td)]])
    total = cascade(total, line)
    if ch["stubs"]:
        total = cascade(total, abcd_shunt(stub_admittance(f)))
    return total


def s21(ch, scale, f):
    f = np.atleast_1d(np.asarray(f, float))
    (a, b), (c, d) = channel_abcd(ch, scale, f)
    return 2 / (a + b / Z0 + c * Z0 + d)


def loss_db(ch, scale, f):
    return -20 * np.log10(np.abs(s21(ch, scale, f)))


def solve_scale(ch):
    low, high = 0.0, 2.0
    for _ in range(60):
        mid = 0.5 * (low + high)
        if loss_db(ch, mid, F_FIT)[0] < ch["target_db"]:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def spice(ch, scale, notch):
    n = ch["sections"]
    v = section_values(ch, scale)
    td = ch["delay"] - ch["ladder_delay"]
    out = [f"* generated by benches/models/gen_channels.py; edit the generator, not this file",
           f"* {ch['about']}: {ch['target_db']:g} dB at 7 GHz, z0 {Z0:g} ohm, delay {ch['delay']*1e12:g} ps",
           f"* {n} sections carry the loss in {ch['ladder_delay']*1e12:g} ps, a lossless line the rest",
           f".subckt {ch['name']} a b vss"]
    node = "a"
    for k in range(1, n + 1):
        mid = f"s{k}"
        nxt = f"n{k}"
        out.append(f"rd{k} {node} {mid}_0 {v['r']:.6g}")
        out.append(f"l{k} {mid}_0 {mid}_1 {v['l']:.6g}")
        last = f"{mid}_1"
        for j, (rk, lk) in enumerate(zip(v["skin_r"], v["skin_l"]), 1):
            dst = nxt if j == len(v["skin_r"]) else f"{mid}_{j + 1}"
            out.append(f"rs{k}_{j} {last} {dst} {rk:.6g}")
            out.append(f"ls{k}_{j} {last} {dst} {lk:.6g}")
            last = dst
        out.append(f"c{k} {nxt} vss {v['c']:.6g}")
        for j, (rk, ck) in enumerate(zip(v["diel_r"], v["diel_c"]), 1):
            out.append(f"rg{k}_{j} {nxt} g{k}_{j} {rk:.6g}")
            out.append(f"cg{k}_{j} g{k}_{j} vss {ck:.6g}")
        node = nxt
    if ch["stubs"]:
        out.append(f"xstub1 {node} vss {ch['name']}_stub")
    out.append(f"t1 {node} vss b vss z0={Z0:g} td={td:.6g} rel=10")
    if ch["stubs"]:
        out.append(f"xstub2 b vss {ch['name']}_stub")
    out.append(f".ends {ch['name']}")
    if ch["stubs"]:
        tau = STUB_DELAY / STUB_SECTIONS
        out.append("")
        out.append(f"* via stub, open end, through-loss notch at {notch / 1e9:.1f} GHz")
        out.append(f".subckt {ch['name']}_stub a vss")
        node = "a"
        for k in range(1, STUB_SECTIONS + 1):
            out.append(f"r{k} {node} m{k} {STUB_R / STUB_SECTIONS:.6g}")
            out.append(f"l{k} m{k} k{k} {STUB_Z * tau:.6g}")
            out.append(f"c{k} k{k} vss {tau / STUB_Z:.6g}")
            node = f"k{k}"
        out.append(f".ends {ch['name']}_stub")
    return "\n".join(out) + "\n"


def main():
    here = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    f = np.arange(1, 1001) * 0.05e9
    for ch in CHANNELS:
        ch["sections"] = int(np.ceil(np.pi * ch["ladder_delay"] * F_CUTOFF))
        scale = solve_scale(ch)
        ch["scale"] = scale
        v = section_values(ch, scale)
        if v["l"] <= 0 or v["c"] <= 0:
            sys.exit(f"{ch['name']}: branches leave no main l or c")
        il = loss_db(ch, scale, f)
        notch = f[np.argmax(il)] if ch["stubs"] else float("nan")
        with open(os.path.join(here, ch["name"] + ".spice"), "w") as fh:
            fh.write(spice(ch, scale, notch))
        stub = f", stub notch at {notch / 1e9:.2f} GHz" if ch["stubs"] else ""
        print(f"{ch['name']}: {ch['sections']} sections, scale {scale:.4f} Np, "
              f"{loss_db(ch, scale, F_FIT)[0]:.3f} dB at 7 GHz, "
              f"{loss_db(ch, scale, 14e9)[0]:.2f} dB at 14 GHz{stub}")


if __name__ == "__main__":
    main()
