#!/usr/bin/env python3
# Block runs for the real-number model, and the model against a transistor read

import os
import re
import subprocess
import sys
from pathlib import Path

from waves import MeasureError, figure, progress, run, simulate_deck, supply

ROOT = Path.cwd()
LEVELS = ["doolim_decoder.sp", "doolim_booster.sp", "doolim_timing.sp", "doolim_sdone.sp", "doolim_analog.sp"]
HALF_PERIOD_NS = 2000.0
WRITE_WINDOW_NS = 300.0
HOLD_SETTLE_US = 20
READ_RAMP_US = 1
BOOST_STEP_MV = 10
BOOST_TOP_MV = 400
BOOST_TRIALS = range(0, BOOST_TOP_MV + 1, BOOST_STEP_MV)
RAMP_MV = 300
RAMP_NS = 100
END_US = 2.99
CODES = 8
BITS = 256


def needed(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{deck}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def header(title, env):
    return [f"* {title}", f".include {env['HEADER']}", f".include {env['NETLIST']}"]


# Cell: read current, standby current and the boost that a write needs
def cell_deck(env, vdd, swing_mv):
    lines = header("model block run: one bitcell", env)
    ramp_start, ramp_end = HOLD_SETTLE_US, HOLD_SETTLE_US + READ_RAMP_US
    low = vdd - swing_mv / 1e3
    lines += [
        f".param boost=0",
        f"Vdda vdda 0 {vdd}",
        f"Vread vread 0 {vdd}",
        "* Read side: Q low, WL on and WWL off, BL taken slowly through the sensed swing",
        "Xread rbl rblb rwl 0 vread 0 doolim_bitcell",
        f"Vrbl rbl 0 pwl(0 {vdd} {ramp_start}u {vdd} {ramp_end}u {low:.6g})",
        f"Vrblb rblb 0 {vdd}",
        f"Vrwl rwl 0 {vdd}",
        f".ic v(xread.q)=0 v(xread.qb)={vdd}",
        "* Standby: WL off, WWL on, bitlines at VDDA, one cell at each value",
        f"Xhold0 hbl hblb 0 hwwl vdda 0 doolim_bitcell",
        f"Xhold1 hbl hblb 0 hwwl vdda 0 doolim_bitcell",
        f"Vhbl hbl 0 {vdd}",
        f"Vhblb hblb 0 {vdd}",
        f"Vhwwl hwwl 0 {vdd}",
        f"Vcell vcell 0 {vdd}",
        f".ic v(xhold0.q)=0 v(xhold0.qb)={vdd} v(xhold1.q)={vdd} v(xhold1.qb)=0",
        "* Write 0 into a cell that holds 1, with WL and WWL at VDD plus the boost",
        "Xwrite wbl wblb wwl wwl vcell 0 doolim_bitcell",
        "Vwbl wbl 0 0",
        f"Vwblb wblb 0 {vdd}",
        f"Vwwl wwl 0 pwl(0 0 10n {{{vdd}+boost}})",
        f".ic v(xwrite.q)={vdd} v(xwrite.qb)=0",
        ".control",
        "* The stack nodes of the held cells settle over microseconds",
        f"tran 1n {ramp_end}u 0 10n uic",
        "* Mean of 1/I over the swing, so that C * swing * mean(1/I) is the bitline time",
        "let inverse = 1/abs(i(vrbl))",
        f"meas tran spent integ inverse from={ramp_start}u to={ramp_end}u",
        f"let read_current = {READ_RAMP_US}e-6/spent",
        f"meas tran hold_current avg i(vdda) from={0.8 * HOLD_SETTLE_US}u to={HOLD_SETTLE_US}u",
        "print read_current hold_current",
    ]
    # Try each boost, and print where the written cell's Q ends
    trials = " ".join(str(millivolts) for millivolts in BOOST_TRIALS)
    window = f"{10 + WRITE_WINDOW_NS:.0f}n"
    lines += [
        f"foreach millivolts {trials}",
        "  let volts = $millivolts / 1000",
        "  alterparam boost = $&volts",
        "  reset",
        f"  tran 0.1n {window} uic",
        f"  meas tran q_end find v(xwrite.q) at={window}",
        "  echo \"written_$millivolts = $&q_end\"",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def write_need(values, vdd):
    """The lowest boost, in mV, at which the written cell ends below half the supply."""
    missing = [str(millivolts) for millivolts in BOOST_TRIALS if f"written_{millivolts}" not in values]
    if missing:
        raise MeasureError(f"cell: no write trial at {', '.join(missing)} mV")
    for millivolts in BOOST_TRIALS:
        if values[f"written_{millivolts}"] < vdd / 2:
            return millivolts
    raise MeasureError(f"cell: no boost up to {BOOST_TOP_MV} mV writes the cell")


# Booster: the step of each code on the selected row, from the booster bench's own deck
def booster_deck(env):
    lines = header("model block run: decoder and booster, codes 0 to 7", env)
    for line in (ROOT / "benches" / "booster.sp").read_text().splitlines()[1:]:
        included = re.match(r"\.include\s+\.\./(\S+)", line)
        if included and included.group(1).startswith("build/"):
            continue
        if included:
            line = f".include {ROOT / included.group(1)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# Column: bitline capacitance, from the charge a bitline ramp draws
def column_deck(env, vdd):
    lines = header("model block run: the bit column in standby, bitline ramped", env)
    lines += [
        f"Vdd vdd 0 {vdd}",
        f"Vdda vdda 0 {vdd}",
        f"Vpre pre_n 0 {vdd}",
        "Vsae sae 0 0",
        f"Vsaen sae_n 0 {vdd}",
        "Vwl wl 0 0",
        f"Vwwl wwl 0 {vdd}",
        f"* Bitline flat, then down by {RAMP_MV} mV in {RAMP_NS} ns",
        f"Vbl bl 0 pwl(0 {vdd} 200n {vdd} {200 + RAMP_NS}n {vdd - RAMP_MV / 1e3:.6g})",
        f"Vblb blb 0 {vdd}",
    ]
    rows = " ".join(["wl"] * 16 + ["wwl"] * 16)
    instance = f"bl blb {rows} pre_n sae sae_n out outb vdda vdd 0"
    lines += [
        f"Xcol {instance} doolim_column",
        ".control",
        f"tran 1n {200 + RAMP_NS}n",
        "meas tran flat_current avg i(vbl) from=150n to=200n",
        f"meas tran ramp_current avg i(vbl) from={200 + RAMP_NS / 2:g}n to={200 + RAMP_NS}n",
        "print flat_current ramp_current",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Periphery: the macro with only row 0 in cells, read of word 0
def periphery_deck(env, vdd):
    lines = header("model block run: periphery with row 0, read of word 0", env)
    lines += [f".include {ROOT / 'benches' / 'model_rows.inc'}"]
    lines += [f".include {ROOT / 'netlist' / level}" for level in LEVELS]
    lines += read_stimulus(vdd)
    for column in range(16):
        high = column % 2 == 0
        q, qb = (vdd, 0) if high else (0, vdd)
        lines.append(f".ic v(xmacro.xarr.xcol{column}.xcell0.q)={q} v(xmacro.xarr.xcol{column}.xcell0.qb)={qb}")
    lines += read_measures(vdd, with_energy=True)
    return "\n".join(lines)


# Transistor read: the whole macro with the extracted column, read of word 0
def macro_deck(env, vdd):
    lines = header("model reference: the macro, read of word 0", env)
    lines += [f".include {ROOT / 'netlist' / 'doolim_array.sp'}"]
    lines += [f".include {ROOT / 'netlist' / level}" for level in LEVELS]
    lines += read_stimulus(vdd)
    lines += [f".include {ROOT / 'benches' / 'lone_state.inc'}"]
    lines += read_measures(vdd, with_energy=False)
    return "\n".join(lines)


def read_stimulus(vdd):
    return [
        "* At the default chgtol the step control cannot see a latch's stack node (see the lone bench)",
        ".options chgtol=1e-16",
        f"Vdd vdd 0 {vdd}",
        f"Vdda vdda 0 {vdd}",
        "* Clock high until 1 us, low for 2 us; CE high, A0 low: a read of word 0",
        "Vclkref clkref 0 pwl(0 1 1u 1 1.03u 0 3u 0 3.03u 1)",
        "Bclk clkdrv 0 V = v(vdd)*v(clkref)",
        "Rclk clkdrv clk 20k",
        "Bce cedrv 0 V = v(vdd)",
        "Rce cedrv ce 20k",
        "Xmacro clk ce 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 vdda vdd 0 doolim_analog",
    ] + [f"Cq{bit} q{bit} 0 3f" for bit in range(8)] + [
        "* Every output latch starts at 0, so each Q rises once in the read of FF",
    ] + [f".ic v(xmacro.xio{bit}.latch)=0 v(xmacro.xio{bit}.latch_n)={vdd}" for bit in range(8)]


def read_measures(vdd, with_energy):
    lines = [
        ".control",
        "save v(clk) v(xmacro.wl0) v(xmacro.sae0) v(xmacro.bl0) v(xmacro.blb0) v(xmacro.xtim.rbl) i(vdd) i(vdda)"
        + "".join(f" v(q{bit})" for bit in range(8)),
        "* The 10 ps step sets a small first time step for the start from uic",
        "tran 0.01n 3.05u 0 1u uic",
        "rusage totiter",
        f"let half = {vdd / 2}",
        "meas tran edge when v(clk)=half fall=1",
        "meas tran wl_at when v(xmacro.wl0)=half rise=1 from=edge",
        "meas tran sae_at when v(xmacro.sae0)=half rise=1 from=edge",
        "meas tran bl_at_sae find v(xmacro.bl0) at=sae_at",
        "meas tran blb_at_sae find v(xmacro.blb0) at=sae_at",
        "* The replica bitline trips the sense enables where it crosses half the supply",
        "meas tran trip_at when v(xmacro.xtim.rbl)=half fall=1 from=edge",
        "meas tran bl_at_trip find v(xmacro.bl0) at=trip_at",
        "meas tran blb_at_trip find v(xmacro.blb0) at=trip_at",
        "let front_ns = (wl_at - edge)*1e9",
        "let trip_ns = (trip_at - edge)*1e9",
        "let fall_at_trip = (2*half - min(bl_at_trip, blb_at_trip))*1e3",
        "let sae_ns = (sae_at - edge)*1e9",
        "let swing_at_sae = (bl_at_sae - blb_at_sae)*1e3",
        "let access_ns = 0",
        "let read_errors = 0",
    ]
    for bit in range(8):
        lines += [
            f"meas tran q{bit}_at when v(q{bit})=half rise=1 from=edge",
            f"meas tran q{bit}_end find v(q{bit}) at={END_US}u",
            f"let access_ns = max(access_ns, (q{bit}_at - edge)*1e9)",
            f"let read_errors = read_errors + (q{bit}_end lt half)",
        ]
    lines.append("print front_ns trip_ns fall_at_trip sae_ns swing_at_sae access_ns read_errors")
    if with_energy:
        lines += [
            f"meas tran charge_vdd integ i(vdd) from=edge to={END_US}u",
            f"meas tran charge_vdda integ i(vdda) from=edge to={END_US}u",
            "meas tran idle_vdd find i(vdd) at=0.98u",
            "meas tran idle_vdda find i(vdda) at=0.98u",
            "print edge charge_vdd charge_vdda idle_vdd idle_vdda",
        ]
    lines += [".endc", ".end", ""]
    return lines


# The model's own read: Icarus, the core model and its parameter file
def model_read(folder, params):
    build = folder / "model_read.vvp"
    sources = [ROOT / "benches" / "model_read.sv", ROOT / "model" / "doolim_core.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(build)] + [str(path) for path in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(build), f"+doolim_params={params}"], capture_output=True, text=True)
    (folder / "model_read.log").write_text(done.stdout + done.stderr)
    found = re.search(r"(?m)^model_access_ns = ([-+0-9.eE]+)$", done.stdout)
    if done.returncode != 0 or not found:
        raise MeasureError(f"the model's read did not finish, see {folder / 'model_read.log'}")
    return float(found.group(1))


def measure(arguments):
    if arguments:
        raise MeasureError("model.py takes no arguments")
    env = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "DIR")}
    if not all(env.values()):
        raise MeasureError("SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR must be set")
    vdd = supply(None)
    folder = Path(env["DIR"])

    progress("model: bitline capacitance of the extracted column")
    values = simulate_deck(folder / "column", "column", column_deck(env, vdd))
    flat, ramp = needed(values, ["flat_current", "ramp_current"], "column")
    # The source draws the bitline charge back as the bitline falls
    slope = RAMP_MV * 1e-3 / (RAMP_NS * 1e-9)
    c_bl_ff = abs(ramp - flat) / slope * 1e15

    progress("model: periphery with row 0, read of word 0")
    values = simulate_deck(folder / "periphery", "periphery", periphery_deck(env, vdd))
    names = ["front_ns", "trip_ns", "fall_at_trip", "sae_ns", "access_ns", "read_errors",
             "edge", "charge_vdd", "charge_vdda", "idle_vdd", "idle_vdda"]
    front_ns, trip_ns, swing_mv, sae_ns, periphery_access_ns, periphery_errors, edge, charge_vdd, \
        charge_vdda, idle_vdd, idle_vdda = needed(values, names, "periphery")
    if periphery_errors:
        raise MeasureError(f"periphery: {periphery_errors:.0f} bits read wrong")
    t_enable_ns = sae_ns - trip_ns
    t_latch_ns = periphery_access_ns - sae_ns

    progress("model: bitcell read current over the sensed swing, standby current and write boost")
    values = simulate_deck(folder / "cell", "cell", cell_deck(env, vdd, swing_mv))
    read_current, hold_current = needed(values, ["read_current", "hold_current"], "cell")
    need = write_need(values, vdd)
    i_read_na = read_current * 1e9
    # Two cells, one at each value, so half the current is one bit's mean
    i_cell_na = -hold_current * 1e9 / 2
    window_s = END_US * 1e-6 - edge
    e_access_pj = -(charge_vdd + charge_vdda - (idle_vdd + idle_vdda) * window_s) * vdd * 1e12
    i_standby_na = i_cell_na * BITS - idle_vdd * 1e9

    progress("model: decoder and booster, codes 0 to 7")
    values = simulate_deck(folder / "booster", "booster", booster_deck(env))
    boost = needed(values, [f"step_mv_code{code}" for code in range(CODES)], "booster")

    # Parameter file of the core model
    params = {
        "vdd_v": vdd, "t_front_ns": front_ns, "c_bl_ff": c_bl_ff, "swing_mv": swing_mv,
        "i_read_na": i_read_na, "t_enable_ns": t_enable_ns, "t_latch_ns": t_latch_ns, "need_mv": need,
        "i_standby_na": i_standby_na, "e_access_pj": e_access_pj, "t_half_ns": HALF_PERIOD_NS,
    }
    params.update({f"boost_mv_{code}": value for code, value in enumerate(boost)})
    path = folder / "doolim.params"
    path.write_text("".join(f"{name} {value:.6g}\n" for name, value in params.items()))
    progress("model: parameters " + ", ".join(f"{name} {value:.4g}" for name, value in params.items()))

    model_ns = model_read(folder, path)
    progress(f"model: read access {model_ns:.1f} ns from the model")

    progress("model: the macro, read of word 0 on the extracted column")
    values = simulate_deck(folder / "macro", "macro", macro_deck(env, vdd))
    macro_ns, macro_errors, macro_swing = needed(values, ["access_ns", "read_errors", "swing_at_sae"], "macro")
    if macro_errors:
        raise MeasureError(f"macro: {macro_errors:.0f} bits read wrong")
    error_pct = abs(model_ns - macro_ns) / macro_ns * 100
    progress(f"model: {model_ns:.1f} ns against {macro_ns:.1f} ns on the transistors, {error_pct:.1f} %")

    figure("access_ns", model_ns, 1)
    figure("transistor_access_ns", macro_ns, 1)
    figure("transistor_swing_mv", macro_swing, 1)
    figure("access_error_pct", error_pct, 2)
    return 0


if __name__ == "__main__":
    sys.exit(run(measure))
