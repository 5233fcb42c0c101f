"""Feedback chain driven by the real oscillator"""

import subprocess
from pathlib import Path

import numpy as np

from healq.loop_meas import cycle_counts
from healq.measure import MeasureError, crossings, frequency, mean_power_w, read_wrdata, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]

PARENTS = ("div2_quad", "div2_cml", "fb_divider")

STOP_S = 30e-9
SETTLE_S = 12e-9

NODES = {
    "outp": "outp", "outn": "outn", "ckp": "ckp", "ckn": "ckn", "ip": "ip", "in": "in",
    "d2p": "xfb.d2p", "d2n": "xfb.d2n", "c2c": "xfb.c2c", "t2": "xfb.t2", "fb": "fb",
}


# measurement

def differential_peak(t, plus, minus, start):
    """Half the peak-to-peak of plus - minus after start."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    if t.shape != diff.shape or t.ndim != 1:
        raise MeasureError("time and signals must be equal 1-D arrays")
    window = diff[t >= start]
    if window.size < 2 or not np.all(np.isfinite(window)):
        raise MeasureError(f"no finite samples after {start:g} s")
    return float((window.max() - window.min()) / 2)


def ratio_range(fb_edges, vco_edges):
    """Smallest and largest oscillator cycle count over the feedback periods."""
    counts = cycle_counts(fb_edges, vco_edges)
    return int(counts.min()), int(counts.max())


def stage_counts(t, wave, start, vdd):
    """Oscillator cycles per period at each stage, as (min, max) pairs."""
    vco_edges = crossings(t, wave["outp"] - wave["outn"], 0.0)
    stages = {
        "div2_quad": crossings(t, wave["ip"] - wave["in"], 0.0),
        "div2_cml": crossings(t, wave["d2p"] - wave["d2n"], 0.0),
        "cml2cmos": crossings(t, wave["c2c"], vdd / 2),
        "tspc_div2": crossings(t, wave["t2"], vdd / 2),
        "fb": crossings(t, wave["fb"], vdd / 2),
    }
    result = {}
    for name, edges in stages.items():
        edges = edges[(edges >= start) & (edges <= vco_edges[-1])]
        if edges.size < 2:
            result[name] = None
            continue
        result[name] = ratio_range(edges, vco_edges)
    return result


# deck

def write_deck(workdir, header, netlist, band, vctrl):
    bits = [(band >> bit) & 1 for bit in range(3)]
    parents = "\n".join(f".include {ROOT / 'circuits' / name}.spice" for name in PARENTS)
    saves = " ".join(f"v({node})" for node in NODES.values()) + " i(vdd)"
    deck = f"""feedback chain with the real oscillator
.include {header}
.include {netlist}
{parents}
.include {ROOT / 'benches' / 'lane_load.spice'}

* supplies and controls
Vdd vdd 0 {{vdd}}
Vlane vlane 0 {{vdd}}
Vctrl vctrl 0 {vctrl}
Vb0 b0 0 {{{bits[0]}*vdd}}
Vb1 b1 0 {{{bits[1]}*vdd}}
Vb2 b2 0 {{{bits[2]}*vdd}}
Vrst rst_n 0 PULSE(0 {{vdd}} 0.2n 30p 30p 1 2)

* bias
Xbias vdd ivco ivbuf iq1 iq2 iqd1 iqd2 id1 id2 idm1 idm2 il0 il1 il2 il3 il4 il5 il6 il7 ic2c icp icmp vdd 0 bias_gen
Ricp icp vdd 1k
Ricmp icmp vdd 1k

* oscillator
Xcore outp outn vctrl b0 b1 b2 ivco vdd 0 vco_core
Xcoil outp outn vdd 0 coil
Cwtp outp 0 15f ; wire estimate, tank
Cwtn outn 0 15f ; wire estimate, tank

* buffer and quadrature divider
Xvbuf outp outn bp bn ivbuf vdd 0 vco_buffer
Rwbp bp ckp 10 ; wire estimate, 60 um
Rwbn bn ckn 10 ; wire estimate, 60 um
Cwbp ckp 0 12f ; wire estimate, 60 um
Cwbn ckn 0 12f ; wire estimate, 60 um
Xquad ckp ckn ip in qp qn iq1 iq2 vdd 0 div2_quad

* quadrature bus
Rwip ip ipl 15 ; wire estimate, 100 um
Rwin in inl 15 ; wire estimate, 100 um
Rwqp qp qpl 15 ; wire estimate, 100 um
Rwqn qn qnl 15 ; wire estimate, 100 um
Cwip ipl 0 20f ; wire estimate, 100 um
Cwin inl 0 20f ; wire estimate, 100 um
Cwqp qpl 0 20f ; wire estimate, 100 um
Cwqn qnl 0 20f ; wire estimate, 100 um

* lane buffers and their receivers
Xl0i ipl inl l0ip l0in il0 vdd vdd 0 lane_buffer
Xl0q qpl qnl l0qp l0qn il1 vdd vdd 0 lane_buffer
Xl1i ipl inl l1ip l1in il2 vdd vdd 0 lane_buffer
Xl1q qpl qnl l1qp l1qn il3 vdd vdd 0 lane_buffer
Xl2i ipl inl l2ip l2in il4 vdd vdd 0 lane_buffer
Xl2q qpl qnl l2qp l2qn il5 vdd vdd 0 lane_buffer
Xl3i ipl inl l3ip l3in il6 vdd vdd 0 lane_buffer
Xl3q qpl qnl l3qp l3qn il7 vdd vdd 0 lane_buffer
Xload0i l0ip l0in vlane 0 lane_load
Xload0q l0qp l0qn vlane 0 lane_load
Xload1i l1ip l1in vlane 0 lane_load
Xload1q l1qp l1qn vlane 0 lane_load
Xload2i l2ip l2in vlane 0 lane_load
Xload2q l2qp l2qn vlane 0 lane_load
Xload3i l3ip l3in vlane 0 lane_load
Xload3q l3qp l3qn vlane 0 lane_load

* feedback divider
Xfb ipl inl qpl qnl fb id1 id2 idm1 idm2 ic2c rst_n vdd 0 fb_divider

.ic v(outp)={{vdd+0.05}} v(outn)={{vdd-0.05}}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save {saves}
tran 1p {STOP_S:g} 0 2.5p
wrdata chain.txt {saves}
quit
.endc
.end
"""
    (Path(workdir) / "chain.spice").write_text(deck)


def read_vdd(header):
    for line in Path(header).read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 3 and fields[0].lower() == ".param" and fields[1].lower() == "vdd":
            return float(fields[2])
    raise MeasureError(f"{header}: no .param vdd")


def chain_with_oscillator(workdir, header, netlist, band, vctrl):
    """Run the oscillator, buffer and feedback chain at one corner and count the division."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = read_vdd(header)
    write_spiceinit(workdir)
    write_deck(workdir, header, netlist, band, vctrl)

    # simulate
    run = subprocess.run(["ngspice", "-b", "chain.spice"], cwd=workdir, capture_output=True, text=True)
    (workdir / "chain.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"ngspice failed with code {run.returncode}, see {workdir / 'chain.log'}")

    # measure
    columns = read_wrdata(workdir / "chain.txt", [f"v({node})" for node in NODES.values()] + ["i(vdd)"])
    wave = {name: columns[f"v({node})"] for name, node in NODES.items()}
    t = columns["time"]
    vco_edges = crossings(t, wave["outp"] - wave["outn"], 0.0)
    fb_edges = crossings(t, wave["fb"], vdd / 2)
    fb_edges = fb_edges[(fb_edges >= SETTLE_S) & (fb_edges <= vco_edges[-1])]
    ratio_min, ratio_max = ratio_range(fb_edges, vco_edges)
    return {
        "ratio_min": ratio_min,
        "ratio_max": ratio_max,
        "buffer_swing_v": differential_peak(t, wave["ckp"], wave["ckn"], SETTLE_S),
        "tank_swing_v": differential_peak(t, wave["outp"], wave["outn"], SETTLE_S),
        "vco_frequency_hz": frequency(t, wave["outp"] - wave["outn"], 0.0, SETTLE_S),
        "supply_current_a": mean_power_w(t, columns["i(vdd)"], vdd, SETTLE_S, t[-1]) / vdd,
        "stages": stage_counts(t, wave, SETTLE_S, vdd),
    }
