import glob
import json
import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, frequency, fundamental, read_record, worst  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 16
RANGES = (0, 1)

# RECORD TIMING
# The codes run downwards from 15. Code 15 runs from EN to the end of its window, and every later code
# has one window. Each frequency is read over the last MEASURE of its window, after the DAC and the swing
# have followed the step. A record that starts at code 0 leaves the M1 tail's gate to charge from the
# DAC's least current, and at slow_cold it had not reached its bias by the end of the first window.
SEQUENCE = list(range(15, -1, -1))
ENABLE_AT = 10e-9
FIRST_WINDOW = 124e-9
WINDOW = 20e-9
MEASURE = 14e-9
EDGE = 50e-12
STEP = 20e-12

# BLOCK RUNS
# The recorded phases drive the blocks on a 40 ps grid, about 40 points a period.
DRIVE_STEP = 40e-12
SENSE = 100


class BenchError(Exception):
    pass


def window_end(code):
    return FIRST_WINDOW + (SEQUENCE.index(code) + 1)*WINDOW


def record_stop():
    return FIRST_WINDOW + CODES*WINDOW


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def pwl(points):
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"pwl({text})"


def code_sources(vdd, starts):
    """Code pin sources that step through SEQUENCE at the given starts, with EDGE-long edges, through 100 ohm."""
    lines = []
    for bit in range(4):
        points = [(0.0, vdd*code_bits(SEQUENCE[0])[bit])]
        for place in range(1, CODES):
            before = vdd*code_bits(SEQUENCE[place - 1])[bit]
            after = vdd*code_bits(SEQUENCE[place])[bit]
            if before != after:
                points.append((starts[place], before))
                points.append((starts[place] + EDGE, after))
        points.append((starts[-1] + 1e-6, points[-1][1]))
        lines.append(f"vcode{bit} code{bit}_source 0 {pwl(points)}")
        lines.append(f"rcode{bit} code{bit}_source code{bit} 100")
    return lines


def record_starts():
    return [0.0] + [FIRST_WINDOW + place*WINDOW for place in range(1, CODES)]


def spiceinit(folder, osdi):
    kit = Path(os.environ["PDK_ROOT"])/"ihp-sg13g2"/"libs.tech"/"ngspice"/"osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    kit_models = sorted(glob.glob(str(kit/"*.osdi")))
    if not kit_models:
        raise BenchError(f"no compiled device models in {kit}")
    lines += [f"osdi {path}" for path in kit_models]
    lines.append(f"osdi {osdi}")
    (folder/".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    deck = folder/f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder/f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = (folder/f"{name}.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited with {status} on {name}.sp")
    for marker in ("Error", "error:", "aborted", "Timestep too small", "singular matrix"):
        if marker in text:
            raise BenchError(f"{name}.log reports '{marker}'")
    return text


def run_all(folder, decks):
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(run_deck, folder, name, text) for name, text in decks]
        return [job.result() for job in jobs]


def header_lines(settings):
    return [f".include {settings['header']}", f".include {settings['netlist']}"]


def fixture(settings, range_bit):
    vdd = settings["vdd"]
    stdcell = Path(os.environ["PDK_ROOT"])/"ihp-sg13g2"/"libs.ref"/"sg13g2_stdcell"/"spice"/"sg13g2_stdcell.spice"
    lines = [
        f".include {ROOT}/cir/pcg_gen.sp",
        f".include {ROOT}/cir/pcg_top.sp",
        f".include {stdcell}",
        "",
        "* SUPPLIES AND REFERENCE",
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vcc vcc 0 {vcc}",
        "vref_supply vref 0 {vdd}",
        "bref vref iref i=20u*(temper+273.15)/300.15",
        "rref vref iref 10meg",
        "",
        "* CONTROLS",
        f"ven en_source 0 {pwl([(0, 0), (ENABLE_AT, 0), (ENABLE_AT + EDGE, vdd)])}",
        "ren en_source en 100",
        f"vrange range_source 0 {vdd*range_bit}",
        "rrange range_source range 100",
    ]
    lines += code_sources(vdd, record_starts())
    return lines


def transistor_deck(settings, range_bit):
    lines = [f"pcg model bench: transistors, range {range_bit}, every code in one record", ""]
    lines += header_lines(settings)
    lines += fixture(settings, range_bit)
    lines += [
        "",
        "* GENERATOR WITH ITS LOAD",
        "xdut pc pc_b en range code0 code1 code2 code3 iref din_a din_b dout_a dout_b clk clk_b vdd vddd vcc 0 pcg_top",
        "xsense_a sense_a dout_a vddd 0 sg13g2_buf_1",
        "xsense_b sense_b dout_b vddd 0 sg13g2_buf_1",
        "xsense_clk sense_clk clk vddd 0 sg13g2_buf_1",
        "xsense_clk_b sense_clk_b clk_b vddd 0 sg13g2_buf_1",
        "xdrive_a din_a data_a vddd 0 sg13g2_buf_1",
        "xdrive_b din_b data_b vddd 0 sg13g2_buf_1",
        "vdata_a data_a 0 0",
        "vdata_b data_b 0 {vdd}",
        f".include {ROOT}/bench/latches.inc",
        "",
    ]
    lines += record_control(f"transistors_{range_bit}")
    return "\n".join(lines) + "\n"


def record_control(name):
    return [
        ".control",
        "save pc pc_b",
        f"tran {STEP:.4g} {record_stop():.6g} 0 {STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(pc) v(pc_b)",
        ".endc",
        ".end",
    ]


def model_card(parameters):
    names = sorted(parameters)
    return ".model pcg_gen_tank pcg_gen " + " ".join(f"{name}={parameters[name]:.6e}" for name in names)


def model_deck(settings, range_bit, parameters):
    lines = [f"pcg model bench: Verilog-A model, range {range_bit}, every code in one record", ""]
    lines += [f".include {settings['header']}"]
    lines += [line for line in fixture(settings, range_bit) if not line.startswith(".include")]
    lines += [
        "",
        "* MODEL OF THE TANK",
        "ntank pc pc_b en range code0 code1 code2 code3 vdd 0 pcg_gen_tank",
        model_card(parameters),
        "",
    ]
    lines += record_control(f"model_{range_bit}")
    return "\n".join(lines) + "\n"


def record_frequencies(record):
    time = record["time"]
    vd = record["v(pc)"] - record["v(pc_b)"]
    found = []
    for code in range(CODES):
        stop = window_end(code)
        freq, _, _ = frequency(time, vd, stop - MEASURE, stop, least_periods=6)
        found.append(freq)
    return found


def measure_window(freq, code):
    """A whole number of periods that ends with the window of the code."""
    stop = window_end(code)
    periods = math.floor(MEASURE*freq)
    return stop - periods/freq, stop


def drive_waveform(record):
    """The recorded phases on a DRIVE_STEP grid over the whole record."""
    time = record["time"]
    grid = np.arange(0, time[-1], DRIVE_STEP)
    return grid, np.interp(grid, time, record["v(pc)"]), np.interp(grid, time, record["v(pc_b)"])


def pwl_lines(name, plus, time, values):
    lines = [f"{name} {plus} 0 pwl("]
    for start in range(0, len(time), 8):
        chunk = " ".join(f"{t:.6e} {v:.5f}" for t, v in zip(time[start:start + 8], values[start:start + 8]))
        lines.append(f"+ {chunk}")
    lines.append("+ )")
    return lines


def gyrator_deck(settings, range_bit, drive):
    time, pc, pc_b = drive
    vdd = settings["vdd"]
    lines = [f"pcg model bench: extracted core on the recorded phases, range {range_bit}", ""]
    lines += header_lines(settings)
    lines += [
        "",
        "* SUPPLIES, REFERENCES AND CONTROLS",
        "vdd vdd 0 {vdd}",
        "ven en_source 0 {vdd}",
        "ren en_source en 100",
        f"vrange range_source 0 {vdd*range_bit}",
        "rrange range_source range 100",
        "bref_on vdd iref_on i=20u*(temper+273.15)/300.15",
        "rref_on vdd iref_on 10meg",
        "bref_off vdd iref_off i=20u*(temper+273.15)/300.15",
        "rref_off vdd iref_off 10meg",
    ]
    lines += code_sources(vdd, record_starts())
    lines += ["", "* RECORDED PHASES"]
    lines += pwl_lines("vpc", "pc_source", time, pc)
    lines += pwl_lines("vpc_b", "pc_b_source", time, pc_b)
    lines += [
        "",
        "* CORE WITH THE GYRATOR BIASED BY ITS DAC",
        "rpc_on pc_source pc_on 1",
        "rpc_b_on pc_b_source pc_b_on 1",
        "xdac_on iref_on code0 code1 code2 code3 en ibias_dac_on ipair_on igyr_on vdd 0 pcg_dac",
        "rsense ibias_dac_on ibias_on 100",
        "xcore_on pc_on pc_b_on en range ibias_on ipair_on igyr_on vdd 0 pcg_core",
        "",
        "* CORE WITH NO GYRATOR TAIL CURRENT",
        "rpc_off pc_source pc_off 1",
        "rpc_b_off pc_b_source pc_b_off 1",
        "xdac_off iref_off code0 code1 code2 code3 en ibias_dac ipair_off igyr_off vdd 0 pcg_dac",
        "rbias_dac ibias_dac 0 10k",
        "rbias_off ibias_off 0 10k",
        "xcore_off pc_off pc_b_off en range ibias_off ipair_off igyr_off vdd 0 pcg_core",
        "",
        ".control",
        "save pc_source pc_b_source pc_on pc_b_on pc_off pc_b_off ibias_dac_on ibias_on",
        f"tran {STEP:.4g} {time[-1]:.6g} 0 {DRIVE_STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata gyrator_{range_bit}.txt v(pc_source) v(pc_b_source) v(pc_on) v(pc_b_on) v(pc_off) v(pc_b_off) v(ibias_dac_on) v(ibias_on)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_deck(settings, level, freq):
    temp = settings["temp"]
    lines = [f"pcg model bench: AC admittance of the blocks at {freq/1e6:.1f} MHz", ""]
    lines += header_lines(settings)
    stdcell = Path(os.environ["PDK_ROOT"])/"ihp-sg13g2"/"libs.ref"/"sg13g2_stdcell"/"spice"/"sg13g2_stdcell.spice"
    lines += [f".include {stdcell}", ""]
    lines += [
        "* SUPPLIES AND REFERENCES",
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vcc vcc 0 {vcc}",
        "ven en 0 {vdd}",
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
    ]
    for name in ("low", "high"):
        lines += [
            "",
            f"* CORE WITH RANGE {name.upper()}, GYRATOR TAIL OFF",
            f"bref_{name} vdd iref_{name} i=20u*(temper+273.15)/300.15",
            f"rref_{name} vdd iref_{name} 10meg",
            f"xdac_{name} iref_{name} 0 0 0 0 en ibias_dac_{name} ipair_{name} igyr_{name} vdd 0 pcg_dac",
            f"rbias_dac_{name} ibias_dac_{name} 0 10k",
            f"rbias_{name} ibias_{name} 0 10k",
            f"xcore_{name} a_{name} b_{name} en {name} ibias_{name} ipair_{name} igyr_{name} vdd 0 pcg_core",
            f"va_{name} a_{name} 0 dc {level:.5f} ac 0.5",
            f"vb_{name} b_{name} 0 dc {level:.5f} ac 0.5 180",
        ]
    lines += [
        "",
        "* LOAD AND WIRING",
        "xdrive_a din_a low vddd 0 sg13g2_buf_1",
        "xdrive_b din_b high vddd 0 sg13g2_buf_1",
        "xload a_load b_load din_a din_b dout_a dout_b clk clk_b vddd vcc 0 pcg_load",
        "xwires a_load b_load 0 pcg_top_wires",
        f"va_load a_load 0 dc {level:.5f} ac 0.5",
        f"vb_load b_load 0 dc {level:.5f} ac 0.5 180",
        "",
        "* COIL",
        "xcoil a_coil b_coil pcg_coil",
        "va_coil a_coil 0 dc 0 ac 0.5",
        "vb_coil b_coil 0 dc 0 ac 0.5 180",
        "",
        ".control",
        f"ac lin 1 {freq:.6e} {freq:.6e}",
        "let y_low = (i(vb_low) - i(va_low))/2",
        "let y_high = (i(vb_high) - i(va_high))/2",
        "let y_load = (i(vb_load) - i(va_load))/2",
        "let y_coil = (i(vb_coil) - i(va_coil))/2",
    ]
    for block in ("low", "high", "load", "coil"):
        lines += [f"let re_{block} = real(y_{block})", f"let im_{block} = imag(y_{block})",
                  f"echo admittance {block} $&re_{block} $&im_{block}"]
    lines += [
        "",
        "* COIL WARMER BY 10 K",
        f"option temp={temp + 10:g}",
        f"ac lin 1 {freq:.6e} {freq:.6e}",
        "let y_coil = (i(vb_coil) - i(va_coil))/2",
        "let re_coil = real(y_coil)",
        "let im_coil = imag(y_coil)",
        "echo admittance coil_warm $&re_coil $&im_coil",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def admittances(text):
    """Differential admittances that the AC run printed, one line a block."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "admittance":
            try:
                found[parts[1]] = complex(float(parts[2]), float(parts[3]))
            except ValueError:
                raise BenchError(f"the AC run printed a line that is not numbers: {line.strip()}")
    missing = [block for block in ("low", "high", "load", "coil", "coil_warm") if block not in found]
    if missing:
        raise BenchError(f"the AC run printed no admittance of {', '.join(missing)}")
    return found


def tank_parameters(y, freq, temp, core_capacitance):
    w = 2*math.pi*freq
    parameters = {}

    # COIL
    z_coil = 1/y["coil"]
    z_warm = 1/y["coil_warm"]
    parameters["l_coil"] = z_coil.imag/w
    slope = (z_warm.real - z_coil.real)/10
    parameters["r_coil"] = z_coil.real - slope*(temp - 27)
    parameters["tc_coil"] = slope/parameters["r_coil"]
    parameters["tnom_coil"] = 27.0

    # PHASES
    # A capacitance C on each phase gives a differential admittance of j w C/2. The core's share is its
    # fundamental on the recorded phases, and the load's and wiring's share is their AC admittance.
    parameters["c_phase"] = 2*(core_capacitance + y["load"].imag/w)
    parameters["g_core"] = y["low"].real + y["load"].real

    # RANGE
    # The switched branch is two plates of c_range in series with r_switch across the phases.
    z_range = 1/(y["high"] - y["low"])
    parameters["r_switch"] = z_range.real
    parameters["c_range"] = -2/(w*z_range.imag)

    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name in ("l_coil", "r_coil", "c_phase", "c_range", "r_switch"):
        if parameters[name] <= 0:
            raise BenchError(f"{name} = {parameters[name]:.4g} is not positive")
    if parameters["g_core"] >= 0:
        raise BenchError(f"the core gives no negative conductance at the DC point ({parameters['g_core']:.4g} S)")
    return parameters


def gyrator_parameters(record, freqs):
    """La, its loss, the DAC's bias and the core's own differential capacitance at each code, from the
    fundamentals of the two cores' currents on the same phases, in the windows of the transistor record.
    The gyrator is the difference between the core with its tail current and the core without it."""
    time = record["time"]
    inductance = []
    loss = []
    bias = []
    core = []
    for code in range(CODES):
        window = measure_window(freqs[code], code)
        admittance = []
        for copy in ("on", "off"):
            vd = record[f"v(pc_{copy})"] - record[f"v(pc_b_{copy})"]
            current_pc = record["v(pc_source)"] - record[f"v(pc_{copy})"]
            current_pc_b = record["v(pc_b_source)"] - record[f"v(pc_b_{copy})"]
            id_ = (current_pc - current_pc_b)/2
            admittance.append(fundamental(time, id_, freqs[code], *window)/fundamental(time, vd, freqs[code], *window))
        y_gyrator = admittance[0] - admittance[1]
        w = 2*math.pi*freqs[code]
        core.append(admittance[1].imag/w)
        if y_gyrator.imag >= 0:
            raise BenchError(f"code {code}: the gyrator is not inductive (Y = {y_gyrator:.4g} S)")
        inductance.append(-1/(w*y_gyrator.imag))
        loss.append(y_gyrator.real)
        inside = (time >= window[0]) & (time <= window[1])
        sensed = (record["v(ibias_dac_on)"] - record["v(ibias_on)"])[inside]/SENSE
        bias.append(float(np.mean(sensed)))
    return inductance, loss, bias, core


def gyrator_table(bias, inverse, loss):
    """The DAC's binary fit and the gyrator's points in rising order of bias."""
    codes = np.arange(CODES)
    step, base = np.polyfit(codes, bias, 1)
    if not step > 0:
        raise BenchError(f"the DAC's bias does not rise with the code ({step:.4g} A a code)")
    order = np.argsort(bias)
    if np.any(np.diff(bias[order]) <= 0):
        raise BenchError("two codes give the same gyrator bias")
    if np.any(inverse <= 0):
        raise BenchError("the gyrator is not inductive at every code")
    table = {"i_base": float(base), "i_step": float(step)}
    for place, code in enumerate(order):
        table[f"bias_{place}"] = float(bias[code])
        table[f"la_{place}"] = float(1/inverse[code])
        table[f"ga_{place}"] = float(loss[code])
    return table


def main():
    if len(sys.argv) != 2:
        raise BenchError("usage: bench.py COMPILED_MODEL")
    osdi = Path(sys.argv[1]).resolve()
    if not osdi.is_file():
        raise BenchError(f"no compiled model at {osdi}")
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    settings = {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "none"),
    }
    spiceinit(folder, osdi)

    # TRANSISTOR RECORDS
    run_all(folder, [(f"transistors_{r}", transistor_deck(settings, r)) for r in RANGES])
    records = {r: read_record(folder/f"transistors_{r}.txt", ["v(pc)", "v(pc_b)"]) for r in RANGES}
    measured = {r: record_frequencies(records[r]) for r in RANGES}
    levels = []
    for r in RANGES:
        record = records[r]
        late = record["time"] > FIRST_WINDOW - MEASURE
        levels.append(float(np.mean((record["v(pc)"][late] + record["v(pc_b)"][late])/2)))

    # BLOCK RUNS
    drives = {0: drive_waveform(records[0])}
    all_freqs = [f for r in RANGES for f in measured[r]]
    centre = float(np.mean(all_freqs))
    # The gyrator and the core are driven in the high range alone, where the range capacitors are off.
    logs = run_all(folder, [("gyrator_0", gyrator_deck(settings, 0, drives[0])),
                            ("blocks_ac", ac_deck(settings, float(np.mean(levels)), centre))])
    y = admittances(logs[1])
    columns = ["v(pc_source)", "v(pc_b_source)", "v(pc_on)", "v(pc_b_on)", "v(pc_off)", "v(pc_b_off)",
               "v(ibias_dac_on)", "v(ibias_on)"]
    inductance, loss, bias, core = gyrator_parameters(read_record(folder/"gyrator_0.txt", columns), measured[0])
    parameters = tank_parameters(y, centre, settings["temp"], float(np.mean(core)))
    parameters.update(gyrator_table(np.array(bias), 1/np.array(inductance), np.array(loss)))

    # MODEL RUNS
    run_all(folder, [(f"model_{r}", model_deck(settings, r, parameters)) for r in RANGES])
    modelled = {r: record_frequencies(read_record(folder/f"model_{r}.txt", ["v(pc)", "v(pc_b)"])) for r in RANGES}

    # COMPARISON
    rows = []
    errors = []
    for r in RANGES:
        for code in range(CODES):
            error = 100*(modelled[r][code]/measured[r][code] - 1)
            errors.append(error)
            rows.append((r, code, measured[r][code], modelled[r][code], error, inductance[code], loss[code]))
    with open(folder/"model.csv", "w") as table:
        table.write("corner,temp_c,range,code,transistor_mhz,model_mhz,error_pct,la_nh,ga_us\n")
        for r, code, f_tr, f_model, error, la, ga in rows:
            table.write(f"{settings['corner']},{settings['temp']:g},{r},{code},{f_tr/1e6:.3f},{f_model/1e6:.3f},"
                        f"{error:.3f},{la*1e9:.3f},{ga*1e6:.2f}\n")
    (folder/"parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    print(f"levels of the phases, high and low range: {levels[0]:.4f} V, {levels[1]:.4f} V")
    print(f"core's differential capacitance on the phases {1e12*min(core):.4f} to {1e12*max(core):.4f} pF,"
          f" at the DC point {1e12*y['low'].imag/(2*math.pi*centre):.4f} pF")
    for name in ("l_coil", "r_coil", "tc_coil", "c_phase", "c_range", "r_switch", "g_core", "i_base", "i_step"):
        print(f"parameter {name}: {parameters[name]:.5g}")
    print("range code transistor_mhz model_mhz error_pct la_nh ga_us")
    for r, code, f_tr, f_model, error, la, ga in rows:
        print(f"{r} {code:2d} {f_tr/1e6:8.2f} {f_model/1e6:8.2f} {error:+6.2f} {la*1e9:8.2f} {ga*1e6:8.1f}")
    index, largest = worst(errors)
    r, code = rows[index][0], rows[index][1]
    print(f"largest error at range {r} code {code}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the simulations: {used.ru_utime + used.ru_stime:.0f} s")
    print(f"freq_error_pct = {abs(largest):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
