"""Divider characterisation"""

import subprocess
from pathlib import Path

import numpy as np

from healq.corner import header_vdd
from healq.loop_meas import cycle_counts
from healq.measure import MeasureError, crossings, quadrature_error_deg, read_wrdata, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]

LANES = 4


# edge arithmetic

def last_edge_before(edges, time):
    """Latest edge at or before time."""
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges <= time]
    if earlier.size == 0:
        raise MeasureError(f"no edge before {time:g} s")
    return float(earlier[-1])


def trace_latency(stages, time):
    """Walk an output edge back through the stages' rising edges, last stage first.

    Every stage must answer within one period of its own input, because the
    edge that caused an output edge is taken as the latest input edge before it.
    """
    if len(stages) < 2:
        raise MeasureError("a latency needs an input and an output stage")
    cause = float(time)
    for edges in reversed(stages[:-1]):
        cause = last_edge_before(edges, cause)
    return float(time) - cause


def cycles_per_period(input_edges, output_edges):
    """Input rising edges in each output period."""
    return cycle_counts(output_edges, input_edges)


def division_ratio(input_edges, output_edges):
    """Input cycles per output cycle, exact only if every period holds the same count."""
    counts = cycles_per_period(input_edges, output_edges)
    if np.any(counts != counts[0]):
        return float(np.mean(counts))
    return float(counts[0])


def worst_signed(values):
    """Value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


# ngspice

def run_ngspice(workdir, deck_name):
    workdir = Path(workdir)
    log = workdir / (Path(deck_name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise MeasureError(f"ngspice: {line.strip()} (see {log})")
    return text


def _includes(header, netlist):
    return [
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {ROOT / 'circuits' / 'div2_quad.spice'}",
        f".include {ROOT / 'circuits' / 'div2_cml.spice'}",
        f".include {ROOT / 'circuits' / 'fb_divider.spice'}",
        f".include {ROOT / 'benches' / 'lane_load.spice'}",
    ]


def _front_end(f_in_hz):
    """Tank stand-in, buffer, bias and quadrature divider with its lane loads."""
    lines = [
        "* bias, every block enabled",
        "XB vdd vivco vivbuf viq1 viq2 viqd1 viqd2 vid1 vid2 vidm1 vidm2 vil0 vil1 vil2 vil3 vil4 vil5 vil6 vil7 vic2c vicp vicmp vdd vss bias_gen",
        "XLVCO vivco vivco vss vss sg13_lv_nmos w=2u l=0.5u ng=1",
        "XLCP vicp vicp vss vss sg13_lv_nmos w=2u l=0.5u ng=1",
        "XLCMP vicmp vicmp vss vss sg13_lv_nmos w=2u l=0.5u ng=1",
        "",
        "* tank stand-in, 0.9 V differential peak about vdd behind 50 ohm",
        f"VTP tp vss SIN({{vdd}} 0.45 {f_in_hz:g} 0 0 0)",
        f"VTN tn vss SIN({{vdd}} -0.45 {f_in_hz:g} 0 0 0)",
        "RTP tp tankp 50",
        "RTN tn tankn 50",
        "",
        "* oscillator buffer into the quadrature divider",
        "XVB tankp tankn bp bn vivbuf vdd_buf vss vco_buffer",
        "RBP bp ckp 10 ; wire estimate, 60 um",
        "RBN bn ckn 10 ; wire estimate, 60 um",
        "CBP ckp vss 12f ; wire estimate, 60 um",
        "CBN ckn vss 12f ; wire estimate, 60 um",
        "XQD ckp ckn ip in qp qn viq1 viq2 vdd_quad vss div2_quad",
        "",
        "* wire estimates, quadrature bus to the lane buffers",
        "RIP ip ipl 15 ; wire estimate, 100 um",
        "RIN in inl 15 ; wire estimate, 100 um",
        "RQP qp qpl 15 ; wire estimate, 100 um",
        "RQN qn qnl 15 ; wire estimate, 100 um",
        "CIP ipl vss 20f ; wire estimate, 100 um",
        "CIN inl vss 20f ; wire estimate, 100 um",
        "CQP qpl vss 20f ; wire estimate, 100 um",
        "CQN qnl vss 20f ; wire estimate, 100 um",
        "",
        "* lane buffers into lane loads, I on even and Q on odd bias outputs",
    ]
    for lane in range(LANES):
        i_bias, q_bias = 2 * lane, 2 * lane + 1
        lines += [
            f"XLI{lane} ipl inl li{lane}p li{lane}n vil{i_bias} vdd vdd_lane vss lane_buffer",
            f"XLQ{lane} qpl qnl lq{lane}p lq{lane}n vil{q_bias} vdd vdd_lane vss lane_buffer",
            f"XRI{lane} li{lane}p li{lane}n vdd vss lane_load",
            f"XRQ{lane} lq{lane}p lq{lane}n vdd vss lane_load",
        ]
    return lines


def _supplies(names):
    lines = ["* supplies, one per block group for the current figures", "VDD vdd vss {vdd}", "VSS vss 0 0"]
    for name in names:
        lines.append(f"V{name.upper()} {name} vss {{vdd}}")
    return lines


def _control(stop_s, step_s, vectors, data):
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran {step_s:g} {stop_s:g} 0 {step_s:g}",
        f"wrdata {data} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]


def _write_deck(workdir, name, lines):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    (workdir / name).write_text("\n".join(lines) + "\n")


def quad_lanes(workdir, header, netlist, f_in_hz=8e9, settle_s=1.5e-9, stop_s=4e-9):
    """Quadrature error at every lane load and the block supply currents."""
    data = "quad.txt"
    lines = ["* quadrature divider with lane loads"] + _includes(header, netlist)
    lines += _supplies(["vdd_buf", "vdd_quad", "vdd_div", "vdd_lane", "vdd_conv"])
    lines += _front_end(f_in_hz)
    lines += [
        "",
        "* feedback divide-by-two and its dummy, loaded by the converter and the TSPC stage",
        "XD2 ip in qp qn d2p d2n vid1 vid2 vidm1 vidm2 vdd_div vss div2_cml",
        "XC d2p d2n c2c vic2c vdd_conv vss cml2cmos",
        "XT c2c t2 vdd_conv vss tspc_div2",
        "",
        "* start every CML ring off its balance point",
        ".ic v(xqd.ipw)={vdd} v(xqd.inw)={vdd-0.4} v(d2p)={vdd} v(d2n)={vdd-0.4}",
        ".ic v(xd2.dmp)={vdd} v(xd2.dmn)={vdd-0.4}",
        "",
    ]
    vectors = []
    for lane in range(LANES):
        vectors += [f"v(li{lane}p)", f"v(li{lane}n)", f"v(lq{lane}p)", f"v(lq{lane}n)"]
    supplies = ["vdd_buf", "vdd_quad", "vdd_div", "vdd_lane", "vdd_conv"]
    vectors += [f"i(v{name})" for name in supplies]
    lines += _control(stop_s, 2.5e-12, vectors, data)
    _write_deck(workdir, "quad.sp", lines)
    run_ngspice(workdir, "quad.sp")

    wave = read_wrdata(Path(workdir) / data, vectors)
    t = wave["time"]
    errors = []
    for lane in range(LANES):
        errors.append(quadrature_error_deg(
            t, wave[f"v(li{lane}p)"], wave[f"v(li{lane}n)"], wave[f"v(lq{lane}p)"], wave[f"v(lq{lane}n)"], start=settle_s))
    currents = {}
    for name in supplies:
        currents[name] = -mean_current_a(t, wave[f"i(v{name})"], settle_s, t[-1])
    return {"errors_deg": errors, "currents_a": currents}


def mean_current_a(t, i, start, stop):
    """Time average of a current over [start, stop]."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.shape != i.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise MeasureError("garbled current waveform")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("averaging window outside the waveform")
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("too few points in the averaging window")
    return float(np.trapezoid(i[mask], t[mask]) / (t[mask][-1] - t[mask][0]))


def fb_chain(workdir, header, netlist, f_in_hz, release_s=0.5e-9, fb_cycles=2):
    """Division ratio and latency from the tank to fb.

    The netlist must hold vco_buffer, cml_latch, cml_latch_lp, lane_buffer,
    cml2cmos, tspc_div2, div4_static, bias_gen and the kit cells they use.
    """
    data = "fb.txt"
    fb_period = 32.0 / f_in_hz
    stop_s = release_s + (fb_cycles + 0.7) * fb_period
    lines = ["* feedback chain from the tank"] + _includes(header, netlist)
    lines += _supplies(["vdd_buf", "vdd_quad", "vdd_lane"])
    lines += _front_end(f_in_hz)
    lines += [
        "",
        "* reset, released through kit inverters",
        f"VRS rs vss PULSE(0 {{vdd}} {release_s:g} 50p 50p 1 2)",
        "XR1 rsb rs vdd vss sg13g2_inv_1",
        "XR2 rst_n rsb vdd vss sg13g2_inv_1",
        "",
        "* feedback divider, I clocks it and Q its dummy",
        "XFB ip in qp qn fb vid1 vid2 vidm1 vidm2 vic2c rst_n vdd vss fb_divider",
        "XFL fbl fb vdd vss sg13g2_inv_1 ; detector input load",
        "",
        "* start every CML ring off its balance point",
        ".ic v(xqd.ipw)={vdd} v(xqd.inw)={vdd-0.4} v(xfb.d2p)={vdd} v(xfb.d2n)={vdd-0.4}",
        ".ic v(xfb.xd2.dmp)={vdd} v(xfb.xd2.dmn)={vdd-0.4}",
        "",
    ]
    vectors = ["v(tankp)", "v(tankn)", "v(ip)", "v(in)", "v(xfb.d2p)", "v(xfb.d2n)", "v(xfb.c2c)", "v(xfb.t2)", "v(fb)"]
    lines += _control(stop_s, 2.5e-12, vectors, data)
    _write_deck(workdir, "fb.sp", lines)
    run_ngspice(workdir, "fb.sp")

    wave = read_wrdata(Path(workdir) / data, vectors)
    t = wave["time"]
    vdd = header_vdd(header)
    tank = crossings(t, wave["v(tankp)"] - wave["v(tankn)"], 0.0)
    quad = crossings(t, wave["v(ip)"] - wave["v(in)"], 0.0)
    div2 = crossings(t, wave["v(xfb.d2p)"] - wave["v(xfb.d2n)"], 0.0)
    conv = crossings(t, wave["v(xfb.c2c)"], vdd / 2)
    tspc = crossings(t, wave["v(xfb.t2)"], vdd / 2)
    fb = crossings(t, wave["v(fb)"], vdd / 2)
    fb = fb[fb > release_s]
    if fb.size == 0:
        raise MeasureError("fb never rose after the reset")
    if fb.size < 2:
        raise MeasureError(f"only {fb.size} fb edges after the reset")
    delays = [trace_latency([tank, quad, div2, conv, tspc, fb], edge) for edge in fb]
    if max(delays) - min(delays) > 0.1 / f_in_hz:
        raise MeasureError("fb latency differs between cycles")
    return {"ratio": division_ratio(tank, fb), "delay_s": float(np.mean(delays)), "fb_edges": fb.size}
