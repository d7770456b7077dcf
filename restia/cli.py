import argparse
import datetime
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from restia import against as against_module
from restia import (abdeck, bias, cedge, closedloop, csweep, fit, gmid, mismatch, models, openloop, parasitics,
                    poles, predict, ranges, size)
from restia.sizes import SizesError
from restia.spice import read_corners
from restia.spice import SpiceError


def tables(arguments):
    started = time.monotonic()
    written = gmid.build(out=arguments.out, work=arguments.work, jobs=arguments.jobs,
                         devices=arguments.device, corners=arguments.corner, temperatures=arguments.temp,
                         lengths=arguments.length, widths=arguments.width, drain_voltages=arguments.vds)
    for path in written:
        print(f"wrote {path}")
    print(f"{len(written)} files in {time.monotonic() - started:.1f} s")


def open_loop(arguments):
    corner = openloop.Corner(arguments.corner, arguments.temp, arguments.vdd, arguments.cap, arguments.load)
    predicted, simulated = openloop.compare(arguments.sizes, arguments.work, corner)
    print(f"{'':10} {'gain dB':>9} {'f3 MHz':>9} {'in V':>8}")
    for name, result in (("restia", predicted), ("ngspice", simulated)):
        print(f"{name:10} {result.gain_db:9.3f} {result.f3_hz / 1e6:9.3f} {result.nodes[0]:8.4f}")
    ratio = 10 ** ((predicted.gain_db - simulated.gain_db) / 20)
    print(f"{'ratio':10} {ratio:9.3f} {predicted.f3_hz / simulated.f3_hz:9.3f}")


def closed_loop(arguments):
    try:
        corners = read_corners(arguments.limits)
    except SpiceError as error:
        raise closedloop.ClosedLoopError(str(error))
    if arguments.corner not in corners:
        raise closedloop.ClosedLoopError(f"{arguments.limits} has no corner {arguments.corner}")
    corner = corners[arguments.corner]
    options = {} if arguments.parasitics is None else {"parasitics": arguments.parasitics}
    predicted = closedloop.predict(arguments.sizes, corner, arguments.work / "restia", **options)
    simulated = closedloop.simulate(arguments.netlist, corner, arguments.work / "ngspice")
    if arguments.parasitics is not None:
        carried = predicted.tia.parasitics
        print(f"restia carries {arguments.parasitics}, {'scaled from other sizes' if carried.estimate else 'as extracted'}")
    print(f"{'':10} {'Zt kohm':>9} {'f3 MHz':>9} {'noise nV/rtHz':>14}")
    for name, result in (("restia", predicted), ("ngspice", simulated)):
        print(f"{name:10} {result.zt_ohm / 1e3:9.3f} {result.f3_hz / 1e6:9.3f} {result.noise_v2_hz ** 0.5 * 1e9:14.3f}")
    print(f"{'ratio':10} {predicted.zt_ohm / simulated.zt_ohm:9.3f} {predicted.f3_hz / simulated.f3_hz:9.3f} "
          f"{predicted.noise_v2_hz / simulated.noise_v2_hz:14.3f}")
    print("noise is the output density at 1 MHz; its ratio is of power")


def extracted(arguments):
    extraction = parasitics.read_netlist(arguments.netlist)
    print(f"{'net':6} {'vdd fF':>8} {'vss fF':>8} {'other fF':>9} {'pieces':>7}")
    for net in parasitics.NETS:
        ground = extraction.ground[net]
        print(f"{net:6} {ground['vdd'] / 1e-15:8.3f} {ground['vss'] / 1e-15:8.3f} {ground['other'] / 1e-15:9.3f} "
              f"{extraction.sub_nodes[net]:7d}")
    for pair in parasitics.PAIRS:
        print(f"{pair:8} {extraction.coupling[pair] / 1e-15:8.3f} fF")
    print(f"Rf's inner nodes {extraction.rf_chain / 1e-15:.3f} fF; left out: floating pieces "
          f"{extraction.floating / 1e-15:.3f} fF, among other nodes {extraction.between / 1e-15:.3f} fF")
    print(f"wrote {parasitics.write(extraction, arguments.netlist, arguments.sizes, arguments.out, stamp())}")
def mismatch_table(arguments):
    if arguments.offset:
        return offset(arguments)
    started = time.monotonic()
    path, rows = mismatch.measure(arguments.out, arguments.work, arguments.jobs, arguments.samples, arguments.seed)
    print(f"{'device':14} {'l um':>6} {'w um':>6} {'sigma VT mV':>12} {'sigma beta %':>13}")
    for device, length, width, sigma_vt, sigma_beta in rows:
        print(f"{device:14} {length:6g} {width:6g} {sigma_vt:12.3f} {sigma_beta:13.3f}")
    print(f"wrote {path} ({arguments.samples} samples a point) in {time.monotonic() - started:.1f} s")


def offset(arguments):
    try:
        corners = read_corners(arguments.limits)
    except SpiceError as error:
        raise mismatch.MismatchError(str(error))
    if arguments.corner not in corners:
        raise mismatch.MismatchError(f"{arguments.limits} has no corner {arguments.corner}")
    point = corners[arguments.corner]
    corner = bias.Corner(point["process"], point["temp"], point["vdd"])
    result = mismatch.predict_offset(arguments.offset, corner, mismatch.Table.read(arguments.out))
    print(f"{'contribution':16} {'VT uV':>8} {'beta uV':>8} {'1 sigma uV':>11}")
    for part in sorted(result.contributions, key=lambda part: -part.sigma):
        print(f"{part.name:16} {part.threshold * 1e6:8.1f} {part.factor * 1e6:8.1f} {part.sigma * 1e6:11.1f}")
    print("gains A1 A2 A3 replica: " + " ".join(f"{gain:.3f}" for gain in result.gains))
    print(f"systematic out - ref at {arguments.corner}: {result.systematic * 1e3:.3f} mV")
    print(f"3 sigma of out - ref: {result.three_sigma * 1e3:.3f} mV, most from {result.dominant.name}")
    if arguments.netlist:
        offsets = mismatch.block_offsets(arguments.netlist, point, arguments.samples_block, arguments.seeds,
                                         arguments.work / "block", arguments.jobs)
        for seed, values in offsets.items():
            print(f"ngspice seed {seed}: {len(values)} samples, mean {values.mean() * 1e3:.3f} mV, "
                  f"3 sigma {mismatch.SIGMAS * values.std(ddof=1) * 1e3:.3f} mV")
        pooled = np.concatenate(list(offsets.values()))
        print(f"ngspice pooled: {len(pooled)} samples, 3 sigma {mismatch.SIGMAS * pooled.std(ddof=1) * 1e3:.3f} mV; "
              f"restia over ngspice {result.three_sigma / (mismatch.SIGMAS * pooled.std(ddof=1)):.3f}")


def predicted(arguments):
    started = time.perf_counter()
    if arguments.against and not (arguments.states and arguments.out):
        raise predict.PredictError("--against needs --states, signoff's states table of the same run, and --out")
    prediction = predict.evaluate(arguments.sizes, arguments.config, arguments.parasitics)
    table = predict.worst(prediction.rows, arguments.config)
    if arguments.out:
        try:
            predict.write_csv(prediction, arguments.out / "predicted.csv")
            predict.write_states_csv(prediction, arguments.out / "states.csv")
        except OSError as error:
            raise predict.PredictError(f"{error.filename}: cannot be written ({error.strerror})")
    print(f"{'row':16} {'worst point':20} {'value':>11} {'unit':6} {'limit':16} margin")
    for entry in table:
        limit = entry["limit"] + (" stretch" if entry["stretch"] else "")
        if entry["where"] is None:
            print(f"{entry['row']:16} not predicted ({entry['figure']}){'':10} {limit}")
            continue
        share = "" if entry["margin_pct"] is None else f" ({entry['margin_pct']:.1f} %)"
        print(f"{entry['row']:16} {entry['where']:20} {entry['value']:11.5g} {entry['unit']:6} {limit:16} "
              f"{entry['margin']:.4g} {entry['unit']}{share}")
    seconds = prediction.seconds
    elapsed = time.perf_counter() - started
    print(f"{len(prediction.points)} points in {len(predict.STATES)} light states: {elapsed:.2f} s, of which the DC "
          f"solve {seconds['dc']:.2f} s, loading the tables {seconds['tables']:.2f} s and the rppd runs "
          f"{seconds['passives']:.2f} s")
    if arguments.out:
        print(f"wrote {arguments.out / 'predicted.csv'} and {arguments.out / 'states.csv'}")
    if arguments.against:
        return against(arguments, prediction, elapsed)


def spec_seconds(log):
    """signoff's own time of the spec group, from the log of its run."""
    try:
        text = Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise predict.PredictError(f"{log}: cannot be read ({error})")
    found = re.findall(r"^(?:PASS|FAIL|OPEN)\s+spec\s+.*, (\d+(?:\.\d+)?) s$", text, re.MULTILINE)
    if len(found) != 1:
        raise predict.PredictError(f"{log}: {len(found)} lines give the spec group's time, not one")
    return float(found[0])


def sized(arguments):
    spec = size.read_spec(arguments.spec)
    found = size.search(spec, size.REDUCED if arguments.reduced else size.FULL, arguments.parasitics,
                        jobs=arguments.jobs)
    for line in size.summary(found):
        print(line)
    command = f"restia size {arguments.spec}" + (" --reduced" if arguments.reduced else "")
    print(f"wrote {size.write(found.chosen, arguments.out, command)}")


def against(arguments, prediction, elapsed):
    sections = {}
    if arguments.signoff_log:
        spent = spec_seconds(arguments.signoff_log)
        sections["Time"] = (
            f"restia predict took {elapsed:.1f} s over {len(prediction.points)} points and "
            f"{len(predict.STATES)} light states, the DC solve {prediction.seconds['dc']:.2f} s of it, and signoff's "
            f"spec run over the same points took {spent:.0f} s by its own count ({arguments.signoff_log}), "
            f"so restia took {elapsed / spent:.4f} of signoff's time. Both ran in the same `make predict`, one "
            f"after the other, each on one core.")
    if arguments.cedge:
        text, _ = cedge.against_text(predict.evaluate, arguments.sizes, arguments.cedge, arguments.config)
        sections["Peaking against C at the worst lit crossing"] = text
    # the points of the run, written as make crossings writes them, beside the report that names them
    config = arguments.out / "crossings.toml"
    try:
        config.write_text(predict.crossings().crossings_config(arguments.config)[0])
    except predict.crossings().CrossingsError as error:
        raise predict.PredictError(str(error))
    except OSError as error:
        raise predict.PredictError(f"{config}: cannot be written ({error.strerror})")
    status = against_module.run_against(arguments.out / "predicted.csv", arguments.out / "states.csv",
                                        arguments.against, arguments.states, config, arguments.out,
                                        design=str(arguments.sizes), run=arguments.crossings_run,
                                        sections=sections)
    print(f"restia predict --against: {'pass' if status == 0 else 'miss'}, see {arguments.out / 'report.md'}")
    return status


def stamp():
    """Date and commit for a study's report."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return f"{datetime.date.today().isoformat()}, at commit {commit.stdout.strip() or 'unknown'}"


def c_sweep(arguments):
    results = []
    for path in arguments.cases:
        case = csweep.read_case(path)
        started = time.monotonic()
        prepared = csweep.prepare(case, arguments.work / case.name)
        rows = csweep.run(case, arguments.work / case.name, arguments.jobs, prepared)
        timing = csweep.time_steps(case, prepared, arguments.work / case.name / "timed", rows)
        wide_rows, wide_end = csweep.wide(case, arguments.work / f"{case.name}_wide", arguments.wide_steps,
                                          arguments.jobs, prepared)
        print(f"{case.name}: {len(rows)} steps and {len(wide_rows)} wider ones in {time.monotonic() - started:.0f} s; "
              f"complete model {'passes' if csweep.judge(case, rows)['passed'] else 'fails'}; "
              f"restia {timing.restia_seconds:.3g} s, ngspice {timing.spice_seconds:.3g} s on one worker")
        results.append((case, rows, wide_rows, wide_end, timing))
    print(f"wrote {csweep.report(results, arguments.out, stamp())}")


def pole_study(arguments):
    case = poles.read_case(arguments.case)
    result = poles.study(case, arguments.work)
    found, fitted = result["found"], result["fit"]
    print(f"C = {found.c * 1e15:.2f} fF: restia {found.omega / 6.283185307e6:.3f} MHz, {found.decay:.4g} /s; "
          f"ngspice {fitted.frequency / 1e6:.3f} MHz, {fitted.decay:.4g} /s; "
          f"{'passes' if result['passed'] else 'fails'}")
    print(f"wrote {poles.write_report(result, arguments.out, stamp())}")


def c_edge(arguments):
    limits = cedge.limits_of(arguments.config)
    result = cedge.sweep(arguments.netlist, arguments.sizes, arguments.config, arguments.work, arguments.point,
                         arguments.jobs)
    edges = cedge.spice_edges(result.grid, limits["peaking_lit"])
    top = max(result.grid)
    for state in cedge.STATES:
        print(f"{state:11} 1 dB edge {cedge.edge_text(edges[state], top)}")
    rows = result.double["rows"]
    print(f"2C ({result.double_ff:.2f} fF): " + ", ".join(f"{row} {rows[row]:.3f} dB" for row in cedge.ROWS)
          + f"; breaks {' and '.join(cedge.breaks(rows, limits)) or 'neither row'}")
    print(f"{len(result.grid) + 2} runs in {result.seconds:.0f} s")
    command = " ".join(["python -m restia cedge", str(arguments.netlist), "--sizes", str(arguments.sizes),
                        "--config", str(arguments.config), "--point", arguments.point, "--jobs", str(arguments.jobs)])
    for path in cedge.write(result, limits, arguments.out, command, stamp()):
        print(f"wrote {path}")


def model_study(arguments):
    started = time.monotonic()
    found = models.pairs(arguments.files)
    corners = models.corners_of(arguments.limits)
    rows = models.run(found, corners, arguments.work, arguments.jobs)
    try:
        gds = models.stage_one_gds(found[0], corners[models.CORNERS.index(models.GDS_CORNER)],
                                   arguments.work / "gds")
    except (models.ModelsError, bias.BiasError, SizesError, SpiceError) as error:
        gds = str(error)
    seconds = time.monotonic() - started
    command = " ".join(["python -m restia models", *map(str, arguments.files), "--limits", str(arguments.limits),
                        "--jobs", str(arguments.jobs)])
    for sizes in dict.fromkeys(row.sizes for row in rows):
        judged = models.judge(row for row in rows if row.sizes == sizes)
        print(f"{sizes}: {judged['rows'] - len(judged['misses'])} of {judged['rows']} figures within 3 %")
    print(f"{len(rows)} figures in {seconds:.0f} s")
    print(f"wrote {models.report(rows, gds, arguments.out, stamp(), command, seconds, arguments.jobs)}")


def layout_ranges(arguments):
    started = time.monotonic()
    base = ranges.read_base(arguments.sizes)
    chosen = ranges.cases(base)
    if arguments.case:
        unknown = sorted(set(arguments.case) - {case.name for case in chosen})
        if unknown:
            names = ", ".join(case.name for case in chosen)
            raise ranges.RangesError(f"no case {unknown[0]}; the cases are {names}")
        chosen = [case for case in chosen if case.name in arguments.case]
    results = ranges.run(chosen, Path.cwd(), arguments.work, arguments.jobs)
    seconds = time.monotonic() - started
    command = " ".join(["python -m restia layout-ranges", str(arguments.sizes), "--jobs", str(arguments.jobs)]
                       + [f"--case {name}" for name in arguments.case or []])
    for path in ranges.write(results, arguments.out, command, stamp(), seconds, arguments.jobs, arguments.sizes):
        print(f"wrote {path}")
    print(f"{sum(result.clean for result in results)} of {len(results)} cases clean in {seconds / 60:.1f} min")


def parser():
    main = argparse.ArgumentParser(prog="restia", description="Sizing of inverter-based TIAs on IHP SG13G2.")
    commands = main.add_subparsers(dest="command", required=True, metavar="command")

    sweep = commands.add_parser("tables", help="sweep the sg13_lv devices in ngspice and write the gm/ID tables",
                                description="Sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice and writes one "
                                            "CSV per device and corner. The options below pick a subset of "
                                            "the full set.")
    sweep.add_argument("--out", type=Path, default=gmid.TABLES, help="folder of the tables (default: tables/)")
    sweep.add_argument("--work", type=Path, default=gmid.WORK,
                       help="folder of the ngspice run folders (default: build/tables/)")
    sweep.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                       help="ngspice runs at a time (default: the number of cores)")
    sweep.add_argument("--device", nargs="+", choices=gmid.DEVICES)
    sweep.add_argument("--corner", nargs="+", choices=gmid.CORNERS)
    sweep.add_argument("--temp", nargs="+", type=float, metavar="C",
                       help=f"temperatures among {' '.join(map(str, gmid.TEMPERATURES))}")
    sweep.add_argument("--length", nargs="+", type=float, metavar="UM",
                       help=f"channel lengths among {' '.join(map(str, gmid.LENGTHS))}")
    sweep.add_argument("--width", nargs="+", type=float, metavar="UM",
                       help=f"finger widths among {' '.join(map(str, gmid.WIDTHS))}")
    sweep.add_argument("--vds", nargs="+", type=float, metavar="V",
                       help=f"drain voltages among {' '.join(map(str, gmid.DRAIN_VOLTAGES))}")
    sweep.set_defaults(run=tables)

    gain = commands.add_parser("openloop", help="open-loop gain from the tables against ngspice .ac",
                               description="Predicts the open-loop gain of the three-inverter amplifier at "
                                           "its operating point from the tables (equation 3.2 of Negative "
                                           "capacitances in TIA applications) and runs ngspice .ac on the "
                                           "same amplifier.")
    gain.add_argument("sizes", type=Path, help="sizes file, e.g. design/tia10/sizes.toml")
    gain.add_argument("--corner", default="tt", choices=gmid.CORNERS)
    gain.add_argument("--temp", type=float, default=27.0, metavar="C")
    gain.add_argument("--vdd", type=float, default=1.2, metavar="V")
    gain.add_argument("--cap", default="typ", choices=("typ", "bcs", "wcs"), help="cmim corner")
    gain.add_argument("--load", type=float, default=100e-15, metavar="F", help="load on out (default 100 fF)")
    gain.add_argument("--work", type=Path, default=Path("build/openloop"), help="ngspice run folder")
    gain.set_defaults(run=open_loop)

    loop = commands.add_parser("closedloop", help="transimpedance and output noise from restia against ngspice",
                               description="Predicts the transimpedance at 10 kHz, its -3 dB frequency and the "
                                           "output noise density at 1 MHz of the TIA with the Z-method and the "
                                           "complete two-port noise model, and runs ngspice .ac and .noise on "
                                           "the netlist of the same sizes.")
    loop.add_argument("sizes", type=Path, help="sizes file, e.g. design/tia10/sizes.toml")
    loop.add_argument("netlist", type=Path, help="netlist with the subcircuit tia10 of those sizes")
    loop.add_argument("--limits", type=Path, default=Path("signoff/tia10.limits.toml"),
                      help="file whose [[corner]] tables give the corner")
    loop.add_argument("--corner", default="tt")
    loop.add_argument("--work", type=Path, default=Path("build/closedloop"), help="ngspice run folders")
    loop.add_argument("--parasitics", type=Path, metavar="TOML",
                      help="node and coupling capacitances for restia's side, e.g. design/tia10/parasitics.toml")
    loop.set_defaults(run=closed_loop)

    wires = commands.add_parser("parasitics", help="node and coupling capacitances of an RC-extracted netlist",
                                description="Reads the capacitances of in, n1, n2, out and ref from the netlist "
                                            "that signoff extract writes, sums each net's pieces, and writes them "
                                            "with the sizes they were extracted from.")
    wires.add_argument("netlist", type=Path, help="extracted netlist, e.g. build/extracted/tia10.spice")
    wires.add_argument("sizes", type=Path, help="sizes file of the extracted layout, e.g. design/tia10/sizes.toml")
    wires.add_argument("--out", type=Path, required=True, help="e.g. design/tia10/parasitics.toml")
    wires.set_defaults(run=extracted)

    study = commands.add_parser("sweep", help="the C sweep of restia against ngspice, with its report",
                                description="Runs the C sweep of each case file, then the wider sweep on to "
                                            "restia's closed-loop limit, and writes the CSV files, plots and "
                                            "report.md.")
    study.add_argument("cases", type=Path, nargs="+", help="case files, e.g. tests/cases/c_sweep/*.toml")
    study.add_argument("--out", type=Path, default=Path("studies/c_sweep"))
    study.add_argument("--work", type=Path, default=Path("build/c_sweep"), help="run folders")
    study.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    study.add_argument("--wide-steps", type=int, default=100, help="most steps of the wider sweep")
    study.set_defaults(run=c_sweep)

    pair = commands.add_parser("poles", help="restia's dominant poles against a transient step, with its report",
                               description="Finds the window of C where AB is unstable and Z stable, takes the C "
                                           "where the decay rate is least sensitive to gm1, and compares restia's "
                                           "dominant pole pair with a fit of an ngspice step and its loop gain with "
                                           "the four-copy simulation of thesis Figure A.3.")
    pair.add_argument("case", type=Path, help="case file, e.g. tests/cases/poles/tia10_7pf.toml")
    pair.add_argument("--out", type=Path, default=Path("studies/poles"))
    pair.add_argument("--work", type=Path, default=Path("build/poles"), help="run folders")
    pair.set_defaults(run=pole_study)

    edge = commands.add_parser("cedge", help="peaking against C at the worst lit crossing, on an extracted netlist",
                               description="Runs the ac bench on the netlist with only C changed, from 0 to 160 fF "
                                           "in 20 fF steps, at the drawn C and at twice it, and writes c_edge.csv "
                                           "and c_edge.md with each state's 1 dB edge in C.")
    edge.add_argument("netlist", type=Path, help="extracted netlist with the subcircuit tia10")
    edge.add_argument("--sizes", type=Path, default=Path("design/tia10/sizes.toml"))
    edge.add_argument("--config", type=Path, default=Path("signoff/tia10.toml"),
                      help="file whose [[corner]] tables give the point")
    edge.add_argument("--point", default=cedge.POINT)
    edge.add_argument("--out", type=Path, default=Path("studies/predict"))
    edge.add_argument("--work", type=Path, default=Path("build/cedge"), help="run folders")
    edge.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default: 2)")
    edge.set_defaults(run=c_edge)

    compare = commands.add_parser("models", help="restia's open and closed loop against ngspice at every corner",
                                  description="Runs restia openloop and restia closedloop at the seven corners of "
                                              "the specification for each sizes file and its schematic netlist, "
                                              "and writes report.md and models.csv with each figure's ratio to "
                                              "ngspice at 3 %.")
    compare.add_argument("files", type=Path, nargs="+", metavar="SIZES NETLIST",
                         help="sizes files, each followed by its netlist with the subcircuit tia10")
    compare.add_argument("--limits", type=Path, default=Path("signoff/tia10.limits.toml"),
                         help="file whose [[corner]] tables give the corners")
    compare.add_argument("--out", type=Path, default=Path("studies/models"))
    compare.add_argument("--work", type=Path, default=Path("build/models"), help="run folders")
    compare.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    compare.set_defaults(run=model_study)
    spread = commands.add_parser("mismatch", help="sigma of a unit finger's VT and current factor, and the offset",
                                 description="Runs a fixed-seed ngspice Monte Carlo of unit fingers (ng = 1) of "
                                             "both devices at every length and finger width of the tables, with "
                                             "the kit's mismatch models at tt, 27 C, and writes the sigmas to "
                                             "tables/mismatch.csv. With --offset, predicts the 3 sigma of out - ref "
                                             "of a sizes file from that table instead.")
    spread.add_argument("--out", type=Path, default=mismatch.TABLE, help="the table (default: tables/mismatch.csv)")
    spread.add_argument("--work", type=Path, default=mismatch.WORK, help="run folders (default: build/mismatch/)")
    spread.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default: 2)")
    spread.add_argument("--samples", type=int, default=mismatch.SAMPLES, help="fingers a point")
    spread.add_argument("--seed", type=int, default=mismatch.SEED, help="seed of the first deck")
    spread.add_argument("--offset", type=Path, metavar="SIZES", help="sizes file whose offset is predicted")
    spread.add_argument("--corner", default="tt")
    spread.add_argument("--limits", type=Path, default=Path("signoff/tia10.limits.toml"),
                        help="file whose [[corner]] tables give the corner")
    spread.add_argument("--netlist", type=Path,
                        help="with --offset: netlist of the cell tia10 to run a Monte Carlo of as well")
    spread.add_argument("--samples-block", type=int, default=60, help="copies of the cell a seed (default: 60)")
    spread.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3], help="seeds of the block's runs")
    spread.set_defaults(run=mismatch_table)

    drawn = commands.add_parser("layout-ranges", help="the sizes that the layout generator draws clean",
                                description="Moves one variable of a sizes file at a time to each end of its range "
                                            "and points between, builds each case in a copy of the committed tree "
                                            "and runs signoff's drc, lvs and pex on it, and writes report.md and "
                                            "cases.csv.")
    drawn.add_argument("sizes", type=Path, nargs="?", default=ranges.SIZES,
                       help=f"today's sizes (default: {ranges.SIZES})")
    drawn.add_argument("--case", action="append", help="run only this case, by name (repeatable)")
    drawn.add_argument("--out", type=Path, default=Path("studies/layout_ranges"))
    drawn.add_argument("--work", type=Path, default=Path("build/layout_ranges"), help="a copy of the tree a case")
    drawn.add_argument("--jobs", type=int, default=2, help="cases at a time (default: 2)")
    drawn.set_defaults(run=layout_ranges)

    every = commands.add_parser("predict", help="every row of the configuration at every point and light state",
                                description="Solves the operating point of the stages and the replica from the "
                                            "tables, in the dark and at each photocurrent of the ac bench, and "
                                            "predicts every row of the configuration at its corners and at every "
                                            "point of the product of its ranges, as make crossings runs them. "
                                            "Prints each row's worst point and its margin.")
    every.add_argument("sizes", type=Path, help="sizes file, e.g. design/tia10/sizes.toml")
    every.add_argument("--config", type=Path, default=predict.CONFIG,
                       help=f"signoff configuration (default: {predict.CONFIG})")
    every.add_argument("--parasitics", type=Path, default=predict.PARASITICS,
                       help=f"node and coupling capacitances (default: {predict.PARASITICS})")
    every.add_argument("--out", type=Path, metavar="DIR", help="folder for predicted.csv and states.csv")
    every.add_argument("--against", type=Path, metavar="VALUES",
                       help="signoff's spec/values.csv of a crossings run, to hold the prediction to")
    every.add_argument("--states", type=Path, metavar="STATES",
                       help="with --against: the light states' table of the same run, as tools/crossings.py writes it")
    every.add_argument("--crossings-run", metavar="TEXT",
                       help="with --against: the crossings run named by command, date and commit")
    every.add_argument("--signoff-log", type=Path, metavar="LOG",
                       help="with --against: signoff's log of that run, for the time of its spec group")
    every.add_argument("--cedge", type=Path, metavar="CSV",
                       help="with --against: ngspice's sweep of C at the worst lit crossing (studies/predict/c_edge.csv)")
    every.set_defaults(run=predicted)

    sizing = commands.add_parser("size", help="every size of the block from its specification",
                                 description="Searches the tables' lengths and widths, the finger counts, Rf and "
                                             "the cmims for the least input-referred noise within the current "
                                             "budget, every row of the configuration held by restia predict with "
                                             "its measured error as margin, and writes the sizes file.")
    sizing.add_argument("spec", type=Path, help="specification, e.g. design/tia10/spec.toml")
    sizing.add_argument("--out", type=Path, default=Path("design/tia10/sizes.toml"))
    sizing.add_argument("--parasitics", type=Path, default=predict.PARASITICS,
                        help=f"node and coupling capacitances (default: {predict.PARASITICS})")
    sizing.add_argument("--reduced", action="store_true", help="the reduced grid of the tests")
    sizing.add_argument("--jobs", type=int, default=2, help="processes (default: 2)")
    sizing.set_defaults(run=sized)
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    if getattr(arguments, "jobs", 1) < 1:
        print(f"restia {arguments.command}: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        status = arguments.run(arguments)
    except (gmid.TableError, bias.BiasError, openloop.OpenLoopError, closedloop.ClosedLoopError, csweep.SweepError,
            poles.PoleError, fit.FitError, abdeck.AbDeckError, models.ModelsError, parasitics.ParasiticsError,
            mismatch.MismatchError, cedge.EdgeError, predict.PredictError, ranges.RangesError, size.SizeError,
            SizesError, SpiceError, ValueError) as error:
        print(f"restia {arguments.command}: {error}", file=sys.stderr)
        return 1
    # a study that ran and missed returns 1
    return status if isinstance(status, int) else 0
