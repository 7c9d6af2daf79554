import argparse
from multiprocessing import Pool
from pathlib import Path

from rubiq.cbpf3 import KEYS, Cbpf3, cbpf3_corners, predict_corner
from rubiq.fit import load_fit

FC, BW = 2e6, 1e6
SIGNAL = (4, 1, 6, 6, 6)  # gin, g1 and the three g2
# signal length, control length, cf, then cm1..cm3 and gen1..gen3
CANDIDATES = [
    (4, 4, 1.7e-12, (9, 7, 9, 7, 7, 7)),
    (4, 4, 1.7e-12, (10, 7, 10, 9, 7, 9)),
    (4, 6, 1.45e-12, (12, 9, 12, 10, 9, 10)),
    (4, 8, 1.45e-12, (15, 12, 15, 13, 12, 13)),
    (6, 8, 1.0e-12, (11, 8, 11, 9, 8, 9)),
    (4, 6, 1.35e-12, (12, 9, 12, 10, 9, 10)),
    (4, 6, 1.35e-12, (13, 10, 13, 11, 10, 11)),
    (4, 8, 1.35e-12, (16, 13, 16, 14, 13, 14)),
    (6, 8, 0.8e-12, (13, 10, 13, 11, 10, 11)),
    (6, 8, 0.9e-12, (13, 10, 13, 11, 10, 11)),
    (6, 6, 0.8e-12, (11, 8, 11, 9, 8, 9)),
]


def judge(task):
    folder, corner, (length_signal, length_control, cf, control) = task
    design = Cbpf3(dict(zip(KEYS, SIGNAL + control)), 0.3, 0.6, length_signal, length_control, cf)
    fit = load_fit(Path(folder) / f"{corner.name}.json", corner)
    p = predict_corner(fit, design, corner, FC, BW, draws=0)
    head = (f"{corner.name:8} L {length_signal:g}/{length_control:g} cf {cf * 1e12:.2f} pF "
            f"{','.join(map(str, control))}")
    if not p.reached:
        return f"{head} not reached: {p.note}"
    return (f"{head} VDDC {p.vddc:.3f} VDDQ {p.vddq:.3f} BW {p.bw / 1e6:.3f} MHz flat {p.flatness_db:.2f} dB "
            f"gain {p.gain_db:.2f} dB {p.power_mw:.3f} mW radius {p.cm_radius:.3f} "
            f"T {p.damping_us[0]:.1f}/{p.damping_us[1]:.1f} uS")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit", default="build/rubiq/fit_cbpf3_size")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corners = cbpf3_corners()[:4]
    tasks = [(args.fit, corner, candidate) for candidate in CANDIDATES for corner in corners]
    with Pool(args.jobs) as pool:
        for line in pool.imap(judge, tasks):
            print(line, flush=True)


if __name__ == "__main__":
    main()
