#!/usr/bin/env python3
"""Short sweep for the lane's codes at one corner, until trained codes replace them.

Usage: sweep_codes.py lane|lane_short CORNER [BAND ...] [--refine]
Writes the record runs/sweep/BENCH_CORNER.txt and the codes in runs/codes.toml.
"""

import concurrent.futures
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import clock_char  # noqa: E402
import lane_bench  # noqa: E402
from design_env import ROOT, write_inputs  # noqa: E402

WORKERS = 4
NOMINAL_UI = lane_bench.NOMINAL_UI_PS * 1e-12


def clock_period(header, netlist, corner, codes, work):
    """Bit period of the DCO alone at the lane's step limit, from the characterisation's clock deck."""
    work.mkdir(parents=True, exist_ok=True)
    frequency, _ = clock_char.dco_frequency(header, netlist, work, corner["vdd"], corner["params"]["bias_scale"],
                                            codes["band"], codes["fine"], lane_bench.MAX_STEP_PS)
    return 0.5 / frequency


def front_eye(header, netlist, corner, codes, channel, work):
    """Eye at the ctle output at the nominal bit rate."""
    work.mkdir(parents=True, exist_ok=True)
    _, result = lane_bench.front_eye(header, netlist, channel, codes, corner["vdd"], corner["params"]["bias_scale"],
                                     work, NOMINAL_UI)
    return result


def write_codes(bench, corner_name, codes, record_name):
    path = ROOT / "runs" / "codes.toml"
    table = existing_codes()
    table.setdefault(bench, {})[corner_name] = dict(codes, record=record_name)
    lines = ["# written by tools/sweep_codes.py; trained codes from the logic on the model replace these"]
    for bench_name in sorted(table):
        for name in sorted(table[bench_name], key=lambda n: ("tt", "ss", "ff").index(n) if n in ("tt", "ss", "ff") else 3):
            entry = table[bench_name][name]
            lines += ["", f"[{bench_name}.{name}]"]
            for key in ("boost", "band", "fine", "data_phase"):
                lines.append(f"{key} = {entry[key]}")
            lines.append("trim = {" + ", ".join(f"{k} = {v}" for k, v in entry["trim"].items()) + "}")
            lines.append(f'record = "{entry["record"]}"')
    path.write_text("\n".join(lines) + "\n")


def existing_codes():
    path = ROOT / "runs" / "codes.toml"
    if not path.is_file():
        return {}
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def sweep_oscillator(header, netlist, corner, base, bands, work, record):
    """Ends of the fine range in each band, then the fine code for 1 ns by interpolation."""
    trials = [(band, fine) for band in bands for fine in (0, 255)]
    periods = parallel(lambda trial: clock_period(header, netlist, corner, dict(base, band=trial[0], fine=trial[1]),
                                                  work / f"band{trial[0]}_fine{trial[1]}"), trials)
    record.append("# band  fine  ui_ps")
    for (band, fine), period in zip(trials, periods):
        record.append(f"{band:5d} {fine:5d} {period * 1e12:9.2f}")
    spans = {}
    for (band, fine), period in zip(trials, periods):
        spans.setdefault(band, {})[fine] = period
    inside = [band for band, span in spans.items() if span[255] <= NOMINAL_UI <= span[0]]
    if not inside:
        # no band reaches 1 GBd: keep the code nearest to it, which the lane bench will refuse
        (band, fine), period = min(zip(trials, periods), key=lambda item: abs(item[1] - NOMINAL_UI))
        record.append(f"# no band holds 1 ns in its fine range; nearest code band {band}, fine {fine}:"
                      f" ui {period * 1e12:.2f} ps")
        return band, fine
    band = min(inside, key=lambda b: abs((spans[b][0] + spans[b][255]) / 2 - NOMINAL_UI))
    slow, fast = spans[band][0], spans[band][255]
    fine = round(255 * (1 / NOMINAL_UI - 1 / slow) / (1 / fast - 1 / slow))
    fine = min(max(fine, 0), 255)
    check = clock_period(header, netlist, corner, dict(base, band=band, fine=fine), work / f"check{fine}")
    record.append(f"# band {band}, fine {fine} by interpolation: ui {check * 1e12:.2f} ps")
    return refine_fine(header, netlist, corner, base, band, fine, work, record)


def refine_fine(header, netlist, corner, base, band, fine, work, record):
    """The fine code for 1 ns from the local slope, eight codes either side."""
    low, high = max(fine - 8, 0), min(fine + 8, 255)
    slow, fast = parallel(lambda code: clock_period(header, netlist, corner, dict(base, band=band, fine=code),
                                                    work / f"refine{code}"), (low, high))
    record.append(f"# band {band}: fine {low} ui {slow * 1e12:.2f} ps, fine {high} ui {fast * 1e12:.2f} ps")
    fine = round(low + (high - low) * (1 / NOMINAL_UI - 1 / slow) / (1 / fast - 1 / slow))
    fine = min(max(fine, 0), 255)
    check = clock_period(header, netlist, corner, dict(base, band=band, fine=fine), work / f"final{fine}")
    record.append(f"# band {band}, fine {fine} from the local slope: ui {check * 1e12:.2f} ps")
    return band, fine


def parallel(function, arguments):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, arguments))


def boost_sweep(header, netlist, corner, base, channel, work, record):
    """Largest eye at the ctle output, height times width."""
    eyes = parallel(lambda code: front_eye(header, netlist, corner, dict(base, boost=code), channel,
                                           work / f"boost{code}"), range(4))
    record.append("# boost  height_mv  width_ui  height*width")
    for code, result in enumerate(eyes):
        record.append(f"{code:5d} {result['height'] * 1e3:10.2f} {result['width']:9.3f}"
                      f" {result['height'] * 1e3 * result['width']:12.2f}")
    return max(range(4), key=lambda c: max(eyes[c]["height"], 0) * eyes[c]["width"])


def main():
    arguments = [a for a in sys.argv[1:] if a != "--refine"]
    if len(arguments) < 2 or arguments[0] not in lane_bench.CHANNELS:
        print("usage: sweep_codes.py lane|lane_short CORNER [BAND ...] [--refine]", file=sys.stderr)
        return 2
    bench, corner_name = arguments[0], arguments[1]
    bands = [int(b) for b in arguments[2:]] or list(range(16))
    channel = lane_bench.CHANNELS[bench]
    work = ROOT / "build" / "sweep" / bench / corner_name
    header, netlist, corner = write_inputs(corner_name, work)
    base = {"boost": 0, "band": bands[0], "fine": 128, "data_phase": 0,
            "trim": {"d0": 0, "d1": 0, "e0": 0, "e1": 0, "mon": 0}}

    if "--refine" in sys.argv:
        # the fine code again from the recorded sweep, at its local slope
        current = existing_codes()[bench][corner_name]
        record = [line for line in (ROOT / current["record"]).read_text().splitlines()
                  if not line.startswith("# chosen")]
        boost = current["boost"]
        base = dict(base, boost=boost)
        band, fine = refine_fine(header, netlist, corner, base, current["band"], current["fine"], work, record)
    else:
        record = [f"# code sweep for {bench} at {corner_name}, schematic, tools/sweep_codes.py"]
        boost = boost_sweep(header, netlist, corner, base, channel, work, record)
        # the oscillator runs at the lane's own codes: the boost code moved the DCO by 0.5% at ff
        base = dict(base, boost=boost)
        # the oscillator's codes do not depend on the channel, so lane_short takes the lane's
        known = existing_codes().get("lane", {}).get(corner_name) if bench != "lane" else None
        if known:
            band, fine = known["band"], known["fine"]
            record.append(f"# band {band}, fine {fine} from the lane's sweep at {corner_name}")
        else:
            band, fine = sweep_oscillator(header, netlist, corner, base, bands, work, record)

    codes = dict(base, boost=boost, band=band, fine=fine)
    record.append(f"# chosen: boost {boost}, band {band}, fine {fine}, data phase 0 (the bench puts crossings on"
                  " the edge clocks), trims 0 (the lane has no mismatch)")
    out = ROOT / "runs" / "sweep" / f"{bench}_{corner_name}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(record) + "\n")
    write_codes(bench, corner_name, codes, f"runs/sweep/{bench}_{corner_name}.txt")
    print("\n".join(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
