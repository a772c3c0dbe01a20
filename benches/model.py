"""Model bench: characterise the drawn core, run its Verilog-A model, compare f0"""

import os
import subprocess

from meas import acfit, model_fit
from meas.bench import ROOT, deck_body, main, report
from meas.errors import MeasError
from meas.spicedata import read_ac, read_table, read_tran
from meas.spicerun import parameter, run, signoff_env
from meas.thd import thd_pct

FULL_CODES = (0, 16, 31)
COMPARED_CODES = (0, 16, 31)
CODES = range(32)
AC_SWEEP = "ac dec 200 0.3e6 60e6"
Y_SWEEP = "ac dec 20 0.1e6 300e6"
SWEEP_SPAN = 0.35
SHAPE_SPAN = 0.3
BIAS_LINES = ("ibt1", "ibt2", "ibf1", "ibf2", "ibl", "ibr", "ibb")
MODULE = "argo_core_va"


class ModelBench:
    def __init__(self):
        self.folder, self.header, self.netlist = signoff_env()
        self.folder.mkdir(parents=True, exist_ok=True)

    def simulate(self, name, body, params=None):
        return run(self.folder, name, body, self.header, self.netlist, params)

    def compile_model(self):
        """Compile the Verilog-A core into the run folder."""
        target = self.folder / "argo_core.osdi"
        target.unlink(missing_ok=True)
        try:
            result = subprocess.run(["openvaf", str(ROOT / "model" / "argo_core.va"), "-o", str(target)],
                                    capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise MeasError("openvaf is not on PATH") from None
        if result.returncode != 0 or not target.is_file():
            raise MeasError("openvaf failed: " + (result.stdout + result.stderr).strip()[-400:])
        print(f"compiled {target.name}", flush=True)

    def operating_point(self, code, guess=None):
        """Operating point of the extracted core in the core fixture at one code."""
        body = control_replaced(deck_body("core.sp"), ["op", f"write op_{code}.raw"])
        if guess is not None:
            (self.folder / f"guess_{code}.inc").write_text(model_fit.nodesets(guess))
            body = f".include guess_{code}.inc\n" + body
        self.simulate(f"op_{code}", body, {"code": code})
        return model_fit.read_op(self.folder / f"op_{code}.raw")

    def transistors(self, code, op):
        """f0 and Q at B of the extracted core, from the core fixture's own AC run."""
        (self.folder / f"guess_{code}.inc").write_text(model_fit.nodesets(op))
        body = f".include guess_{code}.inc\n" + deck_body("core.sp")
        self.simulate(f"core_{code}", body, {"code": code})
        freq, response = read_ac(self.folder / "q.dat")
        f0, q, _ = acfit.quality(freq, response)
        return f0, q

    def small_netlist(self):
        """The listed schematics without the extracted core, for the short runs that reset often."""
        text = self.netlist.read_text()
        keep, inside = [], False
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                inside = fields[1].lower() != "argo_core"
            if inside:
                keep.append(line)
            if fields and fields[0].lower() == ".ends":
                inside = False
        path = self.folder / "cells_small.spice"
        path.write_text("\n".join(keep) + "\n")
        return path

    def bias(self, op):
        """Cell bias currents at every code from the DAC alone, its outputs at the core's levels."""
        params = {f"v_{line}": f"{level(op, bias_node(line)):.6g}" for line in BIAS_LINES}
        control = []
        for code in CODES:
            control += [f"alter {source} dc = {value:.6g}" for source, value in code_levels(code).items()]
            control += ["op", f"echo code {code}", "print i(vt1) i(vt2) i(vf1) i(vf2) i(vl)"]
        body = control_added(deck_body("model_dac.sp"), control)
        log = run(self.folder, "dac", body, self.header, self.small_netlist(), {"code": 0, **params})
        return model_fit.read_bias(log, CODES)

    def characterise(self, code, op):
        """Admittances over frequency and DC sweeps of the forced core at one code."""
        levels = {pin: level(op, pin) for pin in ("vin", "a", "b", "c")}
        params = {"code": code, "vin_op": levels["vin"], "va_op": levels["a"],
                  "vb_op": levels["b"], "vc_op": levels["c"]}
        keep = {"a", "b", "c", "vin", "vcm", "vdd", "iref", "nref", "ibr", "ibb", "bp", "vmid"}

        sources = {"vin": "vfin", "a": "vfa", "b": "vfb", "c": "vfc", "vcm": "vmcm"}
        vectors = "v(vin) v(a) v(b) v(c) v(vcm) i(vmin) i(vma) i(vmb) i(vmc) i(vmcm)"
        control = []
        for pin, source in sources.items():
            control += [f"alter {source} acmag=1", Y_SWEEP, f"wrdata y_{pin}.dat {vectors}",
                        f"alter {source} acmag=0"]
        for pin in ("a", "b", "c"):
            centre = levels[pin]
            control += [f"dc {sources[pin]} {centre - SWEEP_SPAN:.6f} {centre + SWEEP_SPAN + 1e-6:.6f} 0.01",
                        f"wrdata dc_{pin}.dat i(vmin) i(vma) i(vmb) i(vmc)"]
        body = f".include guess_force_{code}.inc\n" + control_added(deck_body("model_force.sp"), control)
        folder = self.folder / f"force_{code}"
        folder.mkdir(exist_ok=True)

        # Start every analysis from the fixture's own operating point, the forced side included.
        # Without it each of the eight analyses falls back on gmin stepping, about 10 s each.
        guess = model_fit.nodesets(op, keep)
        guess += f".nodeset v(vcmr)={level(op, 'vcm'):.9g}\n"
        guess += "".join(f".nodeset v({pin}f)={value:.9g}\n" for pin, value in levels.items())
        (folder / f"guess_force_{code}.inc").write_text(guess)
        run(folder, f"force_{code}", body, self.header, self.netlist, params)
        return folder

    def model_thd(self, code, card, f0, op, amplitudes):
        """THD at BP of the model at one code, a tone at f0 for each amplitude."""
        params = {f"v_{line}": f"{level(op, bias_node(line)):.6g}" for line in BIAS_LINES[:5]}
        stop = 2e-6 + 24 / f0
        vdd = parameter("vdd")
        control = [f"pre_osdi {self.folder / 'argo_core.osdi'}"]
        for index, amplitude in enumerate(amplitudes):
            control += [f"alter @vsig[sin] = [ {vdd / 2:.6g} {amplitude:.6g} {f0:.6g} ]",
                        f"tran 0.5n {stop:.6g}", f"wrdata thd_{code}_{index}.dat v(bp)"]
        body = model_fit.model_card("argo_fit", MODULE, card) + "\n"
        body += control_added(deck_body("model_va.sp"), control)
        run(self.folder, f"thd_{code}", body, self.header, self.small_netlist(), {"code": 16, **params})
        result = []
        for index in range(len(amplitudes)):
            time, (bp,) = read_tran(self.folder / f"thd_{code}_{index}.dat")
            result.append(thd_pct(time, bp, f0, 20))
        return result

    def model_runs(self, cards, op):
        """AC of the model at every code in one deck, A, B and C written per code."""
        params = {f"v_{line}": f"{level(op, bias_node(line)):.6g}" for line in BIAS_LINES[:5]}
        control = [f"pre_osdi {self.folder / 'argo_core.osdi'}"]
        for code in sorted(cards):
            control += [f"altermod argo_fit {key} = {value:.6g}" for key, value in cards[code].items()]
            control += [AC_SWEEP, f"wrdata model_{code}.dat v(a) v(b) v(c)"]
        # The code sets only the DAC's fixed outputs here, which bias the reference and the buffer.
        first = min(cards)
        body = model_fit.model_card("argo_fit", MODULE, cards[first]) + "\n"
        body += control_added(deck_body("model_va.sp"), control)
        run(self.folder, "model", body, self.header, self.small_netlist(), {"code": 16, **params})


def code_levels(code):
    """Levels of the decoded code lines, as the core fixture sets them."""
    vdd = parameter("vdd")
    step = code % 8
    levels = {}
    for index in range(4):
        levels[f"vr{index}"] = vdd if code // 8 == index else 0.0
        levels[f"vr{index}b"] = 0.0 if code // 8 == index else vdd
    for index in range(3):
        bit = (step >> index) & 1
        levels[f"vl{index}"] = vdd * bit
        levels[f"vl{index}b"] = vdd * (1 - bit)
    return levels


def bias_node(line):
    """The net of a DAC output in the core fixture: the tuned lines are inside the core."""
    return line if line in ("ibr", "ibb") else "xdut." + line


def level(op, node):
    key = f"v({node})"
    if key not in op:
        raise MeasError(f"operating point holds no {key}")
    return float(op[key])


def control_replaced(body, control):
    """Replace the .control section of a deck body."""
    lines = body.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasError("deck needs exactly one .control section")
    return "\n".join(lines[:starts[0]] + [".control"] + control + lines[ends[0]:])


def control_added(body, control):
    return body + "\n.control\n" + "\n".join(control) + "\n.endc"


def body():
    bench = ModelBench()
    bench.compile_model()

    # read the transistors' operating points, then f0 and Q at the compared codes
    centre = FULL_CODES[len(FULL_CODES) // 2]
    ops, f0_tr, q_tr = {}, {}, {}
    ops[centre] = bench.operating_point(centre)
    for code in FULL_CODES:
        if code != centre:
            ops[code] = bench.operating_point(code, ops[centre])
    for code in COMPARED_CODES:
        f0_tr[code], q_tr[code] = bench.transistors(code, ops[code])
    for code in COMPARED_CODES:
        print(f"transistors, code {code}: f0 {f0_tr[code] / 1e6:.4f} MHz, Q {q_tr[code]:.3f}", flush=True)

    # characterise the full codes
    full = {}
    for code in FULL_CODES:
        folder = bench.characterise(code, ops[code])
        freq, y = model_fit.admittance(folder)
        params = model_fit.fit_admittance(freq, y, f0_tr[code])
        full[code] = model_fit.fit_sweeps(folder, params, SHAPE_SPAN)
        print(f"code {code}: " + ", ".join(f"{key} {value:.4g}" for key, value in sorted(full[code].items())),
              flush=True)

    # set every other code along the cells' bias currents
    bias = bench.bias(ops[centre])
    cards = {}
    for code in CODES:
        cards[code] = full[code] if code in full else model_fit.interpolate(full, bias, code)

    # run the model at every code
    bench.model_runs(cards, ops[centre])
    f0_model, q_model, tuning = {}, {}, []
    for code in CODES:
        table = read_table(bench.folder / f"model_{code}.dat", 9)
        freq = table[:, 0]
        response = table[:, 4] + 1j * table[:, 5]
        f0, q, _ = acfit.quality(freq, response)
        f0_model[code], q_model[code] = f0, q
        tuning.append((code, f0 / 1e6, q))
    write_tuning(bench.folder / "tuning.csv", tuning)

    # compare with the transistors
    errors = []
    for code in COMPARED_CODES:
        error = abs(f0_model[code] / f0_tr[code] - 1) * 100
        errors.append(error)
        report(f"f0_tr_mhz_{code}", f0_tr[code] / 1e6)
        report(f"f0_model_mhz_{code}", f0_model[code] / 1e6)
        report(f"q_tr_{code}", q_tr[code])
        report(f"q_model_{code}", q_model[code])
    report("q_err_pct", max(abs(q - 1) for q in q_model.values()) * 100)
    report("f0_err_pct", max(errors))

    # check interpolated codes against the transistors on request, outside the row
    for text in filter(None, os.environ.get("ARGO_MODEL_CHECK_CODES", "").split(",")):
        code = int(text)
        f0, q = bench.transistors(code, bench.operating_point(code, ops[centre]))
        report(f"check_f0_err_pct_{code}", (f0_model[code] / f0 - 1) * 100)
        report(f"check_q_err_pct_{code}", (q_model[code] / q - 1) * 100)

    # measure distortion for the records only, on the codes nearest 3 and 10 MHz
    if os.environ.get("ARGO_MODEL_THD"):
        amplitudes = [0.05 * step for step in range(1, 7)]
        columns = {}
        for target in (3e6, 10e6):
            code = min(CODES, key=lambda known: abs(f0_model[known] - target))
            print(f"THD at code {code}, f0 {f0_model[code] / 1e6:.4f} MHz", flush=True)
            columns[target] = bench.model_thd(code, cards[code], f0_model[code], ops[centre], amplitudes)
        with open(bench.folder / "thd.csv", "w") as handle:
            handle.write("vpk_mv,thd_3mhz_pct,thd_10mhz_pct\n")
            for index, amplitude in enumerate(amplitudes):
                handle.write(f"{amplitude * 1e3:.0f},{columns[3e6][index]:.5g},{columns[10e6][index]:.5g}\n")


def write_tuning(path, rows):
    with open(path, "w") as handle:
        handle.write("code,f0_mhz,q\n")
        for code, f0, q in rows:
            handle.write(f"{code},{f0:.6g},{q:.6g}\n")


main(body)
