"""Hand equations of the VGLNA, derived in sympy, with numpy forms for the tool."""
from functools import lru_cache

import numpy as np
import sympy as sp

j = sp.I
omega = sp.symbols("omega", positive=True)


class Network:
    """Nodal analysis on a list of named nodes, with ground as None.

    The same stamps build a sympy matrix or, given a number of frequency
    points, a numpy array whose leading axis runs over frequency.
    """

    def __init__(self, nodes, points=None):
        self.index = {name: position for position, name in enumerate(nodes)}
        size = len(nodes)
        if points is None:
            self.matrix = sp.zeros(size, size)
            self.numeric = False
        else:
            self.matrix = np.zeros((points, size, size), dtype=complex)
            self.numeric = True

    def _add(self, row, column, value):
        if self.numeric:
            self.matrix[:, row, column] += value
        else:
            self.matrix[row, column] += value

    def admittance(self, a, b, value):
        ends = [self.index[node] for node in (a, b) if node is not None]
        for end in ends:
            self._add(end, end, value)
        if len(ends) == 2:
            self._add(ends[0], ends[1], -value)
            self._add(ends[1], ends[0], -value)

    def transconductance(self, out, out_return, control, control_return, value):
        """A current value * (v(control) - v(control_return)) leaving node out into out_return."""
        for node, sign in ((out, 1), (out_return, -1)):
            if node is None:
                continue
            for source, polarity in ((control, 1), (control_return, -1)):
                if source is not None:
                    self._add(self.index[node], self.index[source], sign * polarity * value)

    def voltages(self, injections):
        """Node voltages for currents injected into nodes, {node: current}."""
        size = len(self.index)
        if self.numeric:
            vector = np.zeros((self.matrix.shape[0], size), dtype=complex)
            for node, value in injections.items():
                vector[:, self.index[node]] = value
            solved = np.linalg.solve(self.matrix, vector[..., None])[..., 0]
            return {name: solved[:, position] for name, position in self.index.items()}
        vector = sp.zeros(size, 1)
        for node, value in injections.items():
            vector[self.index[node]] = value
        solved = self.matrix.LUsolve(vector)
        return {name: solved[position] for name, position in self.index.items()}


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def db(value):
    return 20 * np.log10(np.abs(value))


# Input pair

ct, cgd, gm, gl, cl, rf, cf, rload = sp.symbols("C_t C_gd g_m G_L C_L R_f C_f R", positive=True)


@lru_cache(maxsize=None)
def pair_forms():
    """The inverter pair as one device between the gate node and LNAOUT.

    Ct is Cgs plus Cn, Cgd joins the gate to LNAOUT, GL and CL load LNAOUT
    (ro of both devices and the followers' gates), and Rf in series with its
    DC block Cf feeds LNAOUT back to the gate.
    """
    feedback = 1 / (rf + 1 / (j * omega * cf))
    network = Network(["gate", "out"])
    network.admittance("gate", None, j * omega * ct)
    network.admittance("gate", "out", j * omega * cgd)
    network.admittance("gate", "out", feedback)
    network.admittance("out", None, gl + j * omega * cl)
    network.transconductance("out", None, "gate", None, gm)
    nodes = network.voltages({"gate": 1})

    zin_full = sp.simplify(nodes["gate"])
    gain_full = sp.simplify(nodes["out"] / nodes["gate"])

    # the same admittance in the form that shows the Miller path
    bridge = j * omega * cgd + feedback
    load = gl + j * omega * cl
    yin_miller = j * omega * ct + bridge * (gm + load) / (load + bridge)

    # the paper's circuit: no feedback, a resistive load R
    zin_resistive = sp.simplify(sp.limit(zin_full.subs(cl, 0), rf, sp.oo).subs(gl, 1 / rload))
    zin_simplified = sp.simplify(sp.limit(zin_resistive, rload, sp.oo))

    return {
        "zin_full": zin_full,
        "gain_full": gain_full,
        "yin_miller": yin_miller,
        "zin_resistive": zin_resistive,
        "zin_simplified": zin_simplified,
    }


def paper_forms():
    """Equations (1) and (2) of the paper's section 2, as printed, with Ct for Cgs + Cn."""
    equation_1 = (1 - j * omega * cgd * rload) / (
        omega ** 2 * ct * cgd * rload + j * omega * (ct - cgd * (1 + gm * rload)))
    equation_2_left = -1 / (j * omega * ct + gm)
    equation_2_right = (gm / (gm ** 2 + omega ** 2 * ct ** 2)
                        - j * omega * ct / (gm ** 2 + omega ** 2 * ct ** 2))
    return {"equation_1": equation_1, "equation_2_left": equation_2_left, "equation_2_right": equation_2_right}


@lru_cache(maxsize=None)
def pair_numeric():
    forms = pair_forms()
    arguments = (omega, ct, cgd, gm, gl, cl, rf, cf)
    return {
        "zin": sp.lambdify(arguments, forms["zin_full"], "numpy"),
        "gain": sp.lambdify(arguments, forms["gain_full"], "numpy"),
    }


# lna_core as built

def input_cell(freq, parts, setting="low"):
    """Impedance into the cell's RFIN and gain from RFIN to LNAOUT.

    parts holds the small-signal values of ML1 and ML2 (gm, gds, cgs, cgd, cj),
    the passives of the cell, and the extraction estimates c_rfin and r_gate.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    w = 2 * np.pi * freq
    ml1, ml2 = parts["ml1"], parts["ml2"]
    nodes = ["rfin", "gp", "out", "fb"] + (["gate"] if parts.get("r_gate", 0.0) > 0 else [])
    network = Network(nodes, points=len(freq))

    # Cn steps, the switched ones through their switches
    steps = {"low": (True, True), "mid": (True, False), "high": (False, False)}[setting]
    network.admittance("rfin", None, 1j * w * (parts["cn"][0] + parts.get("c_rfin", 0.0)))
    for capacitance, closed in zip(parts["cn"][1:], steps):
        # written as admittances, so a step of 0 F is an open branch
        if closed:
            network.admittance("rfin", None, 1j * w * capacitance / (1 + 1j * w * capacitance * parts["r_switch"]))
        else:
            off = parts["c_switch_off"]
            network.admittance("rfin", None, 1j * w * capacitance * off / (capacitance + off))
    network.admittance("rfin", None, 1 / parts["rb1"])

    # ML1, behind its gate resistance where the extraction gives one
    gate = "rfin"
    if parts.get("r_gate", 0.0) > 0:
        gate = "gate"
        network.admittance("rfin", "gate", 1 / parts["r_gate"])
    network.admittance(gate, None, 1j * w * ml1["cgs"])
    network.admittance(gate, "out", 1j * w * ml1["cgd"])
    network.transconductance("out", None, gate, None, ml1["gm"])

    # ML2, its gate coupled by Cc and fed from LNAOUT by RB2
    network.admittance("rfin", "gp", 1j * w * parts["cc"])
    network.admittance("gp", "out", 1 / parts["rb2"])
    network.admittance("gp", None, 1j * w * ml2["cgs"])
    network.admittance("gp", "out", 1j * w * ml2["cgd"])
    network.transconductance("out", None, "gp", None, ml2["gm"])

    # LNAOUT: both drains, the followers' gates, the feedback
    network.admittance("out", None, ml1["gds"] + ml2["gds"] + 1j * w * (ml1["cj"] + ml2["cj"] + parts["c_load"]))
    network.admittance("out", "fb", 1 / parts["rf"])
    network.admittance("fb", "rfin", 1j * w * parts["cf"])

    solved = network.voltages({"rfin": 1.0})
    return {"zin": solved["rfin"], "gain": solved["out"] / solved["rfin"]}


def source_side(freq, source):
    """Series impedance from the port to RFIN: DC block, Lg with its loss, bond wire."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    lg_loss = 2 * np.pi * 500e6 * source["lg"] / source["lg_q"]
    return (1 / (1j * w * source["c_block"]) + 1j * w * source["lg"] + lg_loss
            + 1j * w * source["l_bond"] + source["r_bond"])


def match(freq, parts, source, setting="low"):
    """S11 at the port, and gains from the source EMF to RFIN and to LNAOUT."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    w = 2 * np.pi * freq
    cell = input_cell(freq, parts, setting)
    node = parallel(cell["zin"], 1 / (1j * w * source["c_pad"]))
    series_part = source_side(freq, source)
    zin_port = series_part + node
    rs = source["rs"]
    to_gate = node / (rs + series_part + node)
    return {
        "zin_cell": cell["zin"],
        "zin_port": zin_port,
        "s11": (zin_port - rs) / (zin_port + rs),
        "to_gate": to_gate,
        "to_lnaout": to_gate * cell["gain"],
    }


# Follower

cg, rb, cgs, cj, gmb, gds, ysink = sp.symbols("C_g R_b C_gs C_j g_mb g_ds Y_sink")


def stamp_follower(network, jw, values, load=0):
    """A native follower between nodes gate and source at complex frequency jw, as in follower_forms()."""
    network.admittance("gate", None, jw * (values["cg"] + values["cgd"]) + 1 / values["rb"])
    network.admittance("gate", "source", jw * values["cgs"])
    network.admittance("source", None, values["gds"] + jw * values["cj"] + values["ysink"] + load)
    # drain current gm vgs - gmb vs flows into the source node
    network.transconductance(None, "source", "gate", "source", values["gm"])
    network.transconductance("source", None, "source", None, values["gmb"])


@lru_cache(maxsize=None)
def follower_forms():
    """A native follower seen from its source: Thevenin voltage per volt at LNAOUT, and impedance.

    The gate is coupled from LNAOUT through Cg and biased through Rb, the drain
    is at VDD, the bulk is the substrate (so gmb acts), and the sink is an
    admittance Y_sink from the source to VSS.
    """
    values = {"cg": cg, "rb": rb, "cgs": cgs, "cgd": cgd, "cj": cj, "gm": gm, "gmb": gmb, "gds": gds, "ysink": ysink}

    def network():
        built = Network(["gate", "source"])
        stamp_follower(built, j * omega, values)
        return built

    driven = network().voltages({"gate": j * omega * cg})
    thevenin = sp.simplify(driven["source"])
    probed = network().voltages({"source": 1})
    impedance = sp.simplify(probed["source"])
    # the gate driven hard (Cg large, Rb open) gives the textbook gain with body effect
    stiff_gain = sp.simplify(sp.limit(sp.limit(thevenin, cg, sp.oo), rb, sp.oo))
    return {"thevenin": thevenin, "impedance": impedance, "stiff_gain": stiff_gain}


def follower_loaded(freq, device, cg_value, rb_value, load_impedance, sink_admittance=0.0):
    """Gate and source voltages per volt at LNAOUT with the source loaded, and the admittance into Cg."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    w = 2 * np.pi * freq
    values = dict(device, cg=cg_value, rb=rb_value, ysink=sink_admittance)
    network = Network(["gate", "source"], points=len(freq))
    stamp_follower(network, 1j * w, values, load=1 / np.asarray(load_impedance))
    nodes = network.voltages({"gate": 1j * w * cg_value})
    return {"gate": nodes["gate"], "source": nodes["source"], "admittance": 1j * w * cg_value * (1 - nodes["gate"])}


@lru_cache(maxsize=None)
def follower_numeric():
    forms = follower_forms()
    arguments = (omega, cg, rb, cgs, cgd, cj, gm, gmb, gds, ysink)
    return {name: sp.lambdify(arguments, forms[name], "numpy") for name in ("thevenin", "impedance")}


def follower(freq, device, cg_value, rb_value, sink_admittance=0.0):
    """(Thevenin gain, Thevenin impedance) of one follower at its source."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    forms = follower_numeric()
    arguments = (w, cg_value, rb_value, device["cgs"], device["cgd"], device["cj"],
                 device["gm"], device["gmb"], device["gds"], sink_admittance)
    return forms["thevenin"](*arguments) + 0j * w, forms["impedance"](*arguments) + 0j * w


# R-2R ladders

series_r = sp.symbols("R_s")


def section_abcd(series_value, shunt_value):
    """One section: a shunt leg at its input node, then the series resistor."""
    shunt = sp.Matrix([[1, 0], [shunt_value, 1]])
    arm = sp.Matrix([[1, series_value], [0, 1]])
    return shunt * arm


@lru_cache(maxsize=None)
def ladder_abcd(sections):
    """Chain matrix of a ladder of R-2R sections, all at R and 2R, in sympy."""
    matrix = sp.eye(2)
    for _ in range(sections):
        matrix = matrix * section_abcd(series_r, 1 / (2 * series_r))
    return sp.simplify(matrix)


def ladder_numeric(series_values, shunt_admittances):
    """Chain matrix (A, B, C, D) of a ladder with its own value in every section; an open leg has 0."""
    a, b, c, d = 1.0 + 0j, 0j, 0j, 1.0 + 0j
    for series_value, shunt_value in zip(series_values, shunt_admittances):
        # shunt, then series: [[1, 0], [Y, 1]] [[1, R], [0, 1]] = [[1, R], [Y, 1 + Y R]]
        a, b, c, d = (a + b * shunt_value, a * series_value + b * (1 + shunt_value * series_value),
                      c + d * shunt_value, c * series_value + d * (1 + shunt_value * series_value))
    return a, b, c, d


def path_norton(source_impedance, abcd):
    """Short-circuit current per volt of source, and admittance, of one path at RFOUT."""
    a, b, c, d = abcd
    return 1 / (b + source_impedance * d), (a + source_impedance * c) / (b + source_impedance * d)


def ladder(resistance, sections, open_leg=None):
    """Series and shunt values of one R-2R ladder; open_leg numbers a shunt leg from 0 at the input."""
    series_values = [resistance] * sections
    shunts = [1 / (2 * resistance)] * sections
    if open_leg is not None:
        shunts[open_leg] = 0.0
    return series_values, shunts


def back_end(freq, paths, r_load=50.0):
    """Gain from LNAOUT to RFOUT and the block's impedance at RFOUT.

    Each path holds its follower's Thevenin gain and impedance, its DC block,
    and its ladder (series and shunt lists, empty for MB1's own path).
    """
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    current = 0j
    admittance = 0j
    for path in paths:
        source_impedance = path["z_follower"] + 1 / (1j * w * path["c_block"])
        short, conductance = path_norton(source_impedance, ladder_numeric(*path["ladder"]))
        current = current + path["gain_follower"] * short
        admittance = admittance + conductance
    z_block = 1 / admittance
    gain = current / (admittance + 1 / r_load)
    return {"gain": gain, "z_out": z_block, "s22": (z_block - r_load) / (z_block + r_load)}


# Linearity

a1, a2, a3, slope_n = sp.symbols("a_1 a_2 a_3 n", positive=True)
r_l = sp.symbols("R_L", positive=True)
vx = sp.symbols("v")


def reverse_series(c1, c2, c3):
    """Coefficients of x(v) up to v^3 when v = c1 x + c2 x^2 + c3 x^3."""
    return 1 / c1, -c2 / c1 ** 3, (2 * c2 ** 2 - c1 * c3) / c1 ** 5


@lru_cache(maxsize=None)
def follower_cubic():
    """Output coefficients of a follower into a resistive load R_L, from its current law.

    In the EKV model the drain current depends on vg - n vs alone, with
    dI/du = gm, so I = I0 + a1 u + a2 u^2 + a3 u^3 with u = vg - n vs and
    vs = R_L (I - I0). Then vg = u + n R_L (a1 u + a2 u^2 + a3 u^3).
    """
    b1, b2, b3 = reverse_series(1 + slope_n * r_l * a1, slope_n * r_l * a2, slope_n * r_l * a3)
    u = b1 * vx + b2 * vx ** 2 + b3 * vx ** 3
    output = sp.expand(r_l * (a1 * u + a2 * u ** 2 + a3 * u ** 3))
    return tuple(sp.simplify(output.coeff(vx, power)) for power in (1, 2, 3))


z_fund, z_diff, z_sum = sp.symbols("Z_f Z_d Z_s")


@lru_cache(maxsize=None)
def follower_volterra():
    """First and third-order kernels of the follower's output for the product at 2 f1 - f2.

    The same current law as follower_cubic(), with the load an impedance that
    differs between the tones and their product (Z_f), the difference
    frequency f1 - f2 (Z_d) and the sum 2 f1 (Z_s). With u = vg - n vs and
    vs = Z i(u), order by order:
      H1(w) = 1 / (1 + n a1 Z(w))
      H2(w1, w2) = -n a2 Z(w1 + w2) H1(w1 + w2) H1(w1) H1(w2)
      H3 = -n Z H1(sum) (a3 H1 H1 H1 + 2 a2 <H1 H2>)
    and the output kernel of order k is Z(sum) times the current of order k.
    """
    def first(load):
        return 1 / (1 + slope_n * a1 * load)

    h1 = first(z_fund)
    h2_sum = -slope_n * a2 * z_sum * first(z_sum) * h1 * h1
    h2_diff = -slope_n * a2 * z_diff * first(z_diff) * h1 * sp.conjugate(h1)
    # the three ways of pairing (w1, w1, -w2): twice a sum and a lone -w2, once a difference and a lone w1
    pairs = (sp.conjugate(h1) * h2_sum + 2 * h1 * h2_diff) / 3
    cubic = a3 * h1 * h1 * sp.conjugate(h1)
    h3 = -slope_n * z_fund * h1 * (cubic + 2 * a2 * pairs)
    g1 = z_fund * a1 * h1
    g3 = z_fund * (a1 * h3 + 2 * a2 * pairs + cubic)
    return g1, g3


@lru_cache(maxsize=None)
def follower_volterra_numeric():
    arguments = (a1, a2, a3, slope_n, z_fund, z_diff, z_sum)
    return sp.lambdify(arguments, follower_volterra(), "numpy")


def follower_iip3_volterra(taylor, n_value, loads):
    """IIP3 amplitude at the follower's gate with the load at the tones, their difference and their sum.

    The products at 2 f1 - f2 and 2 f2 - f1 see the difference frequency with
    opposite signs, so their magnitudes are averaged, as a two-tone run does.
    """
    kernels = follower_volterra_numeric()
    g1, low = kernels(*taylor, n_value, loads["fund"], np.conj(loads["diff"]), loads["sum"])
    _, high = kernels(*taylor, n_value, loads["fund"], loads["diff"], loads["sum"])
    return float(np.sqrt(4 / 3 * abs(g1) / ((abs(low) + abs(high)) / 2)))


def iip3_amplitude(first, third):
    """Input amplitude at the third-order intercept of y = first x + ... + third x^3."""
    return np.sqrt(4 / 3 * np.abs(first / third))


def pair_iip3(nfet_taylor, pfet_taylor, coupling):
    """IIP3 amplitude at RFIN of the pair's output current, ML2 driven through the Cc divider.

    ML2's current falls as its gate rises, so its odd terms add to ML1's and
    its even term subtracts.
    """
    first = nfet_taylor[0] + coupling * pfet_taylor[0]
    third = nfet_taylor[2] + coupling ** 3 * pfet_taylor[2]
    return float(iip3_amplitude(first, third))


def cascade_amplitude(*amplitudes):
    """IIP3 amplitude of stages each referred to the same input, adding in phase."""
    return 1 / np.sqrt(sum(1 / amplitude ** 2 for amplitude in amplitudes))


def available_dbm(emf_amplitude, rs=50.0):
    """Available power of a source of this EMF amplitude, in dBm."""
    return 10 * np.log10(emf_amplitude ** 2 / (8 * rs) / 1e-3)
