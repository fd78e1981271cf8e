import functools
import math
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy as sp

from sizing import kit

RUNS = kit.ROOT / "build" / "sizing" / "regulated_cascode"
DATA = "zout.txt"

# bench sizes (um, V, A)
INPUT = dict(w=20, l=1, vgs=1.083)
CASCODE = dict(w=20, l=1)
SENSE = dict(w=40, l=0.5)
SOURCE = dict(w=10, l=0.5, vsg=0.95)
MIM_SIDE = 300
LOAD_CURRENT = 100e-6
OUTPUT_LEVEL = 1.6
SERVO_HENRY = 1e15
POINTS_PER_DECADE = 20

# printed by the deck as "name = value"
FIGURES = (
    "id1", "gm1", "go1", "id2", "gm2", "go2", "gmb2", "id3", "gm3", "go3", "go4",
    "vx", "vgate2", "vout", "rout", "b0", "gain",
)

LIMIT = 0.25
FIT_PASSES = 4
CAPACITIVE_DEG = 1.0
FIT_POINTS = 10


class CompareError(RuntimeError):
    pass


# derivation

@functools.cache
def symbolic():
    """Nodal solution of the regulated cascode small-signal circuit, as sympy expressions."""
    gm1, go1, gm2, go2, gmb2 = sp.symbols("gm1 go1 gm2 go2 gmb2", positive=True)
    b0, wb, cl = sp.symbols("B0 wb cl", positive=True)
    s, boost = sp.symbols("s B")
    vin, itest, vx, vo = sp.symbols("vin itest vx vo")

    # M2 current from out into x, with its gate at -B vx and its bulk at ground
    vgate2 = -boost * vx
    i2 = gm2 * (vgate2 - vx) + gmb2 * (0 - vx) + go2 * (vo - vx)
    i1 = gm1 * vin + go1 * vx
    node_x = sp.Eq(i2, i1)
    node_out = sp.Eq(itest, i2 + s * cl * vo)
    solution = sp.solve([node_x, node_out], [vx, vo], dict=True)[0]
    vout = solution[vo]

    zout_boost = sp.simplify((vout / itest).subs({vin: 0, cl: 0}))
    gain_boost = sp.simplify((vout / vin).subs(itest, 0))
    rout = sp.simplify(zout_boost.subs(boost, b0))
    rout_unboosted = sp.simplify(rout.subs(b0, 0))
    gain_dc = sp.simplify(gain_boost.subs({s: 0, boost: b0}))

    one_pole = b0 / (1 + s / wb)
    zout = sp.cancel(sp.together(zout_boost.subs(boost, one_pole)))
    numerator, denominator = sp.fraction(zout)
    zout_zeros = sp.solve(numerator, s)
    zout_poles = sp.solve(denominator, s)

    gain = sp.cancel(sp.together(gain_boost.subs(boost, one_pole)))
    gain_numerator, gain_denominator = sp.fraction(gain)
    gain_zeros = sp.solve(gain_numerator, s)
    coefficients = [sp.factor(c) for c in sp.Poly(gain_denominator, s).all_coeffs()]

    ro1, ro2 = sp.symbols("ro1 ro2", positive=True)
    textbook = ro1 + ro2 + gm2 * ro1 * ro2 * (1 + b0)

    return {
        "symbols": (gm1, go1, gm2, go2, gmb2, b0, wb, cl),
        "s": s,
        "ro": (ro1, ro2),
        "textbook_rout": textbook,
        "rout": rout,
        "rout_unboosted": rout_unboosted,
        "gain_dc": gain_dc,
        "zout": zout,
        "zout_zero": sp.simplify(-zout_zeros[0]),
        "zout_pole": sp.simplify(-zout_poles[0]),
        "zout_zero_count": len(zout_zeros),
        "zout_pole_count": len(zout_poles),
        "gain": gain,
        "gain_zero": sp.simplify(-gain_zeros[0]),
        "gain_denominator": coefficients,
    }


def rout_difference_without_body():
    """Derived Rout minus ro1 + ro2 + gm2 ro1 ro2 (1 + B0), at gmb2 = 0, simplified."""
    found = symbolic()
    gm1, go1, gm2, go2, gmb2, b0, wb, cl = found["symbols"]
    ro1, ro2 = found["ro"]
    derived = found["rout"].subs({gmb2: 0, go1: 1 / ro1, go2: 1 / ro2})
    return sp.simplify(derived - found["textbook_rout"])


@functools.cache
def _numeric():
    found = symbolic()
    names = found["symbols"]
    s = found["s"]
    scalar = {key: sp.lambdify(names, found[key], "math")
              for key in ("rout", "rout_unboosted", "gain_dc", "zout_zero", "zout_pole", "gain_zero")}
    zout = sp.lambdify((s, *names), found["zout"], "numpy")
    denominator = sp.lambdify(names, found["gain_denominator"], "math")
    return scalar, zout, denominator


@dataclass
class Cascode:
    """Regulated cascode with a one-pole auxiliary amplifier B(s) = b0 / (1 + s / wb).

    Conductances in S, wb in rad/s, cl in F. The gain is signed, so it is negative.
    """
    gm1: float
    go1: float
    gm2: float
    go2: float
    b0: float
    wb: float
    cl: float = 0.0
    gmb2: float = 0.0

    symbolic = staticmethod(symbolic)

    def _values(self):
        return (self.gm1, self.go1, self.gm2, self.go2, self.gmb2, self.b0, self.wb, self.cl)

    def _scalar(self, key):
        return _numeric()[0][key](*self._values())

    @property
    def rout(self):
        return self._scalar("rout")

    @property
    def rout_unboosted(self):
        return self._scalar("rout_unboosted")

    @property
    def gain(self):
        return self._scalar("gain_dc")

    @property
    def zero(self):
        """Zero of Zout in rad/s, positive when it lies in the left half plane."""
        return self._scalar("zout_zero")

    @property
    def gain_zero(self):
        return self._scalar("gain_zero")

    def doublet(self):
        """Zero and pole of Zout in rad/s, both positive for the left half plane."""
        return self.zero, self._scalar("zout_pole")

    def poles(self):
        """Roots in the s plane (rad/s) of the gain denominator, with cl at the output."""
        coefficients = [float(c) for c in _numeric()[2](*self._values())]
        return np.roots(coefficients)

    def zout(self, freq_hz):
        """Impedance looking into the drain of M2 (cl not included)."""
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return _numeric()[1](s, *self._values())


# measurement

def compare(model, measured, limit=LIMIT):
    """Ratio model / measured, refused when it is off by more than limit or cannot be formed."""
    ratio = kit.positive_ratio(model, measured, ("model", "measured"), CompareError)
    if abs(ratio - 1) > limit:
        raise CompareError(f"model {model:.4g} against measured {measured:.4g}: ratio {ratio:.4f}")
    return ratio


def levy_fit(s, response, zeros=1, poles=1, passes=FIT_PASSES):
    """Rational fit (a0 + a1 s + ...) / (1 + b1 s + ...) by linearised least squares.

    Returns the numerator and denominator coefficients, lowest order first.
    """
    s = np.asarray(s, dtype=complex)
    response = np.asarray(response, dtype=complex)
    unknowns = zeros + 1 + poles
    if s.shape != response.shape or s.ndim != 1:
        raise ValueError("frequency and response must be vectors of one length")
    if 2 * len(s) < unknowns or not (np.all(np.isfinite(s)) and np.all(np.isfinite(response))):
        raise ValueError("too few or non-finite points for the fit")

    # the frequency is scaled to the middle of the band to keep the columns of one size
    scale = math.exp(np.mean(np.log(np.abs(s))))
    x = s / scale
    weight = np.ones(len(s))
    for _ in range(passes + 1):
        columns = [weight * x**k for k in range(zeros + 1)]
        columns += [-weight * response * x**k for k in range(1, poles + 1)]
        matrix = np.array(columns).T
        target = weight * response
        solution = np.linalg.lstsq(
            np.vstack([matrix.real, matrix.imag]),
            np.concatenate([target.real, target.imag]),
            rcond=None,
        )[0]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])

        # plain Levy favours the top of the band, so later passes divide by the last denominator
        weight = 1 / np.abs(np.polynomial.polynomial.polyval(x, denominator))

    numerator = solution[:zeros + 1] / scale ** np.arange(zeros + 1)
    denominator = denominator / scale ** np.arange(poles + 1)
    return numerator, denominator


def output_capacitance(freq, zout, tolerance_deg=CAPACITIVE_DEG):
    """Output capacitance read where Zout is closest to a pure capacitor."""
    freq = np.asarray(freq, dtype=float)
    zout = np.asarray(zout, dtype=complex)
    phase = np.degrees(np.angle(zout))
    index = int(np.argmin(np.abs(phase + 90)))
    if abs(phase[index] + 90) > tolerance_deg:
        raise kit.SimError(f"Zout never comes within {tolerance_deg} deg of a capacitor")
    return (1 / zout[index]).imag / (2 * np.pi * freq[index])


def boost_fit(freq, boost):
    """B0 and wb of the auxiliary amplifier from B(s), fitted up to a decade past its pole."""
    freq = np.asarray(freq, dtype=float)
    boost = np.asarray(boost, dtype=complex)
    b0 = boost[0].real
    band = np.abs(boost) >= abs(b0) / 10
    if np.count_nonzero(band) < FIT_POINTS:
        raise kit.SimError("too few points of B(s) above a tenth of B0")
    numerator, denominator = levy_fit(2j * np.pi * freq[band], boost[band], zeros=0, poles=1)
    return b0, 1 / denominator[1]


def doublet_fit(freq, zout, b0, wb):
    """Zero, pole and DC value of Zout fitted from wb / 10 to 10 (1 + B0) wb."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    band = (omega >= wb / 10) & (omega <= 10 * (1 + b0) * wb)
    if np.count_nonzero(band) < FIT_POINTS:
        raise kit.SimError("too few points in the band of the doublet")
    numerator, denominator = levy_fit(1j * omega[band], np.asarray(zout)[band], zeros=1, poles=1)
    if numerator[1] == 0 or denominator[1] == 0:
        raise kit.SimError("the fit of Zout found no zero or no pole")
    return numerator[0] / numerator[1], 1 / denominator[1], numerator[0]


def parse(output):
    """Figures printed by the bench. An ngspice error, a missing or a garbled figure fails."""
    for line in output.splitlines():
        if line.strip().lower().startswith("error"):
            raise kit.SimError(f"ngspice reported: {line.strip()}")
    return kit.figures(output, FIGURES)


def read_sweep(path):
    """Frequency, Zout and B(s) written by wrdata."""
    if not Path(path).is_file():
        raise kit.SimError(f"the bench wrote no {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise kit.SimError(f"unparsed sweep in {path}") from error
    if table.shape[1] != 5 or len(table) < FIT_POINTS or not np.all(np.isfinite(table)):
        raise kit.SimError(f"sweep in {path} has shape {table.shape} or holds non-finite values")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


# bench

def _mos(name, drain, gate, source, bulk, model, w, l):
    area = w * 0.29
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={w:g} l={l:g} nf=1 "
            f"ad={area:g} as={area:g} pd={w + 0.58:g} ps={w + 0.58:g}")


def deck(corner="tt", nfet=kit.NFET, pfet=kit.PFET):
    entry = kit.corner(corner)
    op = {name: f"@m.{device}.m{model}" for name, device, model in (
        ("m1", "x1", nfet), ("m2", "x2", nfet), ("m3", "x3", nfet), ("m4", "x4", pfet))}
    return f"""* regulated cascode bench at {entry.name}, generated by python -m sizing.regulated_cascode
{kit.header(entry)}
vdd vdd 0 dc {entry.vdd:g}
vin g1 0 dc {INPUT['vgs']:g} ac 0

* input device and cascode
{_mos('x1', 'x', 'g1', '0', '0', nfet, INPUT['w'], INPUT['l'])}
{_mos('x2', 'out', 'g2', 'x', '0', nfet, CASCODE['w'], CASCODE['l'])}

* auxiliary amplifier, its pole set by the MiM at g2
{_mos('x3', 'g2', 'x', '0', '0', nfet, SENSE['w'], SENSE['l'])}
{_mos('x4', 'g2', 'bp', 'vdd', 'vdd', pfet, SOURCE['w'], SOURCE['l'])}
vbp vdd bp dc {SOURCE['vsg']:g}
xcomp g2 0 {kit.MIM} w={MIM_SIDE} l={MIM_SIDE}

* load and dc servo
* the inductor holds out at {OUTPUT_LEVEL} V at dc and is open at ac (6e15 ohm at 1 Hz, Rout is below 1e10)
iload vdd out dc {LOAD_CURRENT:g}
lservo out level {SERVO_HENRY:g}
vlevel level 0 dc {OUTPUT_LEVEL:g}
itest 0 out dc 0 ac 1

.nodeset v(x)=0.65 v(g2)=1.9

.control
set wr_singlescale
op
let id1 = {op['m1']}[id]
let gm1 = {op['m1']}[gm]
let go1 = {op['m1']}[gds]
let id2 = {op['m2']}[id]
let gm2 = {op['m2']}[gm]
let go2 = {op['m2']}[gds]
let gmb2 = {op['m2']}[gmbs]
let id3 = {op['m3']}[id]
let gm3 = {op['m3']}[gm]
let go3 = {op['m3']}[gds]
let go4 = {op['m4']}[gds]
let vx = v(x)
let vgate2 = v(g2)
let vout = v(out)
print id1 gm1 go1 id2 gm2 go2 gmb2 id3 gm3 go3 go4 vx vgate2 vout

* current into the output with the input at rest
ac dec {POINTS_PER_DECADE} 1 10g
let zout = v(out)
let boost = -v(g2) / v(x)
let rout = mag(zout[0])
let b0 = real(boost[0])
wrdata {DATA} zout boost
print rout b0

* input alone
alter @itest[acmag] = 0
alter @vin[acmag] = 1
ac dec {POINTS_PER_DECADE} 1 10g
let gain = real(v(out)[0] / v(g1)[0])
print gain
.endc

.end
"""


def run_bench(folder=None, corner="tt", nfet=kit.NFET):
    """Run the bench and return the measured figures and the model inputs."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="regulated-cascode-") as scratch:
            return run_bench(scratch, corner, nfet)

    # a sweep left by an earlier run must not stand in for this one
    folder = Path(folder)
    (folder / DATA).unlink(missing_ok=True)
    output = kit.run(deck(corner, nfet=nfet), folder, name="regulated_cascode")
    printed = parse(output)
    freq, zout, boost = read_sweep(folder / DATA)

    b0, wb = boost_fit(freq, boost)
    cout = output_capacitance(freq, zout)
    cascode = 1 / (1 / zout - 2j * np.pi * freq * cout)
    zero, pole, rout_fit = doublet_fit(freq, cascode, b0, wb)

    measured = dict(printed, wb=wb, cout=cout, zero=zero, pole=pole, rout_fit=rout_fit)
    inputs = dict(gm1=printed["gm1"], go1=printed["go1"], gm2=printed["gm2"], go2=printed["go2"],
                  gmb2=printed["gmb2"], b0=b0, wb=wb, cl=cout)
    return measured, inputs


def pairs(measured, inputs):
    """Model and measured value of Rout, DC gain magnitude and zero of Zout."""
    model = Cascode(**inputs)
    return {
        "rout": (model.rout, measured["rout"]),
        "gain": (-model.gain, -measured["gain"]),
        "zero": (model.zero, measured["zero"]),
    }


def check(bench=None, limit=LIMIT):
    """Ratios of the three comparisons. Every one is tried, and any failure raises."""
    measured, inputs = run_bench() if bench is None else bench
    ratios = {}
    failures = []
    for name, (model, found) in pairs(measured, inputs).items():
        try:
            ratios[name] = compare(model, found, limit)
        except CompareError as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise CompareError("; ".join(failures))
    return ratios


def _derivation_lines():
    found = symbolic()
    lines = [
        f"Rout = {found['rout']}",
        f"Rout - (ro1 + ro2 + gm2 ro1 ro2 (1 + B0)) at gmb2 = 0: {rout_difference_without_body()}",
        f"Rout without boost = {found['rout_unboosted']}",
        f"DC gain = {found['gain_dc']}",
        f"Zout(s) = {found['zout']}",
        f"zero of Zout (rad/s) = {found['zout_zero']}",
        f"pole of Zout (rad/s) = {found['zout_pole']}",
        f"zero of the gain (rad/s) = {found['gain_zero']}",
    ]
    for power, coefficient in enumerate(reversed(found["gain_denominator"])):
        lines.append(f"gain denominator, s^{power}: {coefficient}")
    return lines


def main(argv):
    for line in _derivation_lines():
        print(line)

    folder = Path(argv[1]) if len(argv) > 1 else RUNS
    start = time.perf_counter()
    measured, inputs = run_bench(folder)
    seconds = time.perf_counter() - start
    model = Cascode(**inputs)

    print(f"\nbench at tt in {folder}, {seconds:.2f} s")
    for name in FIGURES:
        print(f"{name:8s} {measured[name]: .5g}")
    print(f"{'wb':8s} {measured['wb']: .5g} rad/s")
    print(f"{'cout':8s} {measured['cout']: .5g} F")
    print(f"{'pole':8s} {measured['pole']: .5g} rad/s (fit of Zout)")
    print(f"model Rout without boost {model.rout_unboosted:.5g}, zero of the gain {model.gain_zero:.5g} rad/s")
    print("model gain poles with cl = cout (rad/s): "
          + ", ".join(f"{pole:.5g}" for pole in model.poles()))

    print(f"\n{'':6s} {'model':>12s} {'measured':>12s} {'ratio':>8s}")
    failed = False
    for name, (expected, found) in pairs(measured, inputs).items():
        try:
            ratio = f"{compare(expected, found):8.4f}"
        except CompareError as error:
            ratio = f"FAIL ({error})"
            failed = True
        print(f"{name:6s} {expected:12.5g} {found:12.5g} {ratio}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
