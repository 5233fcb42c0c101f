"""Bench wrappers around the plain decks"""

import os
import re

import numpy as np
import pytest

from healq import divider_char, noise_char, vco_char
from healq.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
HEADER_PARAMS = {"vdd"}
BIAS = {"ivco": 52.5e-6, "ivbuf": 52.4e-6, "iq1": 52.3e-6, "iq2": 52.2e-6}
TUNING = {"band": 3, "vlock": 0.61, "fit": [-1.1e8, 1.2e9, 7.3e9], "loop_gain": 1.05e9, "doublet": (0.71, 2.3e-9),
          "vctrl_load": 1.2e-8, "lane_cin": 5.5e-14, "amp_vc": 0.5, "kvco": 1.1e9}


class Captured(Exception):
    pass


def statements(text):
    """Statements of a SPICE text, continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def named_in(comments):
    """Words of a deck's comments, with ranges such as bit0 to bit2 spelt out."""
    words = set(re.findall(r"\w+", comments))
    for stem, first, last in re.findall(r"\b([a-z_]+?)(\d+) to \1(\d+)\b", comments):
        words |= {f"{stem}{k}" for k in range(int(first), int(last) + 1)}
    return words


def deck_parameters(path, found=None):
    """Parameters that a bench deck and the decks it includes take in braces outside subcircuits,
    each with the comments of the deck that takes it."""
    if not os.path.isfile(path):
        raise MeasureError(f"no deck {path}")
    found = {} if found is None else found
    text = open(path).read()
    comments = " ".join(line for line in text.splitlines() if line.lstrip().startswith("*"))
    inside = False
    for line in statements(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif word == ".include":
            deck_parameters(os.path.join(os.path.dirname(path), line.split()[1]), found)
        elif not inside:
            for expression in re.findall(r"\{([^{}]*)\}", line):
                for word in re.findall(r"\d+\.?\d*(?:e[+-]?\d+)?|[a-z_]\w*", expression.lower()):
                    if not word[0].isdigit():
                        found.setdefault(word, (path, comments))
    return found


def check_wrapper(text, decks_root=BENCHES):
    """A wrapper's includes exist, and it sets exactly the parameters that its decks take, each of
    them named in the comments of the deck that takes it. Returns the bench decks it includes."""
    lines = statements(text)
    values = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                name, _, value = item.partition("=")
                if not value or name.lower() in values:
                    raise MeasureError(f"bad or repeated parameter {item}")
                values[name.lower()] = value
    taken = {}
    decks = []
    for line in lines:
        if line.lower().startswith(".include"):
            path = line.split()[1]
            if not path.startswith((ROOT, decks_root)):
                continue
            if not os.path.isfile(path):
                raise MeasureError(f"the wrapper includes a missing file {path}")
            if path.startswith(decks_root):
                decks.append(path)
                deck_parameters(path, taken)
    if not decks:
        raise MeasureError("the wrapper includes no bench deck")
    unset = set(taken) - set(values) - HEADER_PARAMS
    unused = set(values) - set(taken)
    if unset or unused:
        raise MeasureError(f"parameters taken but not set {sorted(unset)}, set but not taken {sorted(unused)}")
    for name in values:
        path, comments = taken[name]
        if name not in named_in(comments.lower()):
            raise MeasureError(f"{os.path.basename(path)} takes {name} without naming it")
    return decks


def capture(module, name, monkeypatch):
    """Make module.name keep the deck text it is given and stop the bench there."""
    found = {}

    def keep(*args):
        found["text"] = next(arg for arg in args if isinstance(arg, str) and "\n.include" in arg)
        raise Captured
    monkeypatch.setattr(module, name, keep)
    return found


def loop_wrappers(loop, tmp_path, monkeypatch):
    found = capture(loop, "run_ngspice", monkeypatch)
    texts = {}
    for tag, call in (
            ("pump", lambda: loop.pump_current(str(tmp_path), "/h.spice", "/n.spice", 1.2, 0.61)),
            ("lane", lambda: loop.lane_capacitance(str(tmp_path), "/h.spice", "/n.spice", 1.2)),
            ("free", lambda: loop.free_run(str(tmp_path), "/h.spice", "/n.spice", 1.2, TUNING, 0.6101, "free0"))):
        with pytest.raises(Captured):
            call()
        texts[tag] = found["text"]
    forked = capture(loop, "run_forked", monkeypatch)
    with pytest.raises(Captured):
        loop.step_runs(str(tmp_path), "/h.spice", "/n.spice", 1.2, TUNING, 0.6101,
                       {"fb": np.array([7.1e-9, 11.1e-9]), "delay": 1.1e-10})
    texts["step"] = forked["text"]
    texts["settle"] = loop.settling_deck("/h.spice", "/n.spice", TUNING, loop.SETTLE_STOP)
    texts["settle_ac"] = loop.settle_admittance_deck("/h.spice", "/n.spice", TUNING)
    texts["whole_ac"] = loop.whole_admittance_deck("/h.spice", "/n.spice", TUNING)
    return texts


def model_wrappers(model, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* plain\n.temp 25\n.param vdd=1.2\n")
    corner = model.Corner(str(header), os.path.join(ROOT, "circuits", "cp.spice"), str(tmp_path))
    volts = [corner.vlo, corner.taps[0], corner.vmid, corner.taps[1], corner.vhi]
    return {"pump": model.pump_deck(corner, str(header), volts),
            "noise": model.noise_deck(corner, str(header), corner.vmid, 5),
            "filter": model.node_deck(corner, str(header), False),
            "node": model.node_deck(corner, str(header), True),
            "divider": model.divider_deck(corner, str(header)),
            "detector": model.detector_deck(corner, str(header))}


def every_wrapper(load_bench, tmp_path, monkeypatch):
    texts = {"vco_rest": vco_char.bench_deck("/h.spice", "/n.spice", 3, 0.6, BIAS),
             "vco_run": vco_char.bench_deck("/h.spice", "/n.spice", 5, 0.575, BIAS, 0.51, 4e-9, 2.5e-12,
                                            {"xcore.vgb": 0.61}),
             "vco_bias": vco_char.bias_deck("/h.spice", "/n.spice"),
             "vco_quiet": vco_char.quiet_deck("/h.spice", "/n.spice", 0.6, BIAS),
             "vco_step": vco_char.step_deck("/h.spice", "/n.spice", 2, 0.61, BIAS, 0.5, 0.6, 0.62, 2e-9, 14e-9)}
    core = vco_char.Bench(load_bench("core").DECK, True)
    texts["core_run"] = vco_char.bench_deck("/h.spice", "/n.spice", 7, 0.85, BIAS, 0.51, 4e-9, 2.5e-12,
                                            {"xcore.vgb": 0.61}, bench=core)

    # divider runs with and without the feedback count
    def keep(workdir, name):
        texts[f"divider_{len(texts)}"] = (workdir / name).read_text()
        raise Captured
    monkeypatch.setattr(divider_char, "run_ngspice", keep)
    for with_fb in (True, False):
        with pytest.raises(Captured):
            divider_char.divider_run(tmp_path / "divider", "/h.spice", "/n.spice", 1.2, 0.49, with_fb)
    with pytest.raises(Captured):
        divider_char.count_run(tmp_path / "count", "/h.spice", "/n.spice", 1.2, 8.2e9)

    # pump, window and noise benches
    pfdcp = load_bench("pfdcp")
    texts["pfdcp_servo"] = pfdcp.transient_deck("/h.spice", "/n.spice", -2.7e-12, "servo.txt", 4, 1.03e-8)
    texts["pfdcp_static"] = pfdcp.static_deck("/h.spice", "/n.spice", 1.2)
    texts["pfdcp_sense"] = pfdcp.sense_deck("/h.spice", "/n.spice", 1.2)
    texts["pfdcp_lock"] = pfdcp.lock_deck("/h.spice", "/n.spice", -2.7e-12, "lock.txt", 7, 1.03e-8)
    texts["window"] = load_bench("window").wrapper("/h.spice", "/n.spice", 1.2)
    texts["noise"] = noise_char.wrapper("/h.spice", "/n.spice", 4, 0.6, "Vhold nhold 0 dc 0.5")

    # loop and model benches
    texts.update({f"loop_{tag}": text for tag, text in loop_wrappers(load_bench("loop"), tmp_path, monkeypatch).items()})
    texts.update({f"model_{tag}": text for tag, text in model_wrappers(load_bench("model"), tmp_path).items()})
    return texts


def test_every_wrapper_sets_what_its_decks_take(load_bench, tmp_path, monkeypatch):
    texts = every_wrapper(load_bench, tmp_path, monkeypatch)
    included = set()
    for tag, text in sorted(texts.items()):
        decks = check_wrapper(text)
        print(f"{tag}: {', '.join(os.path.basename(deck) for deck in decks)}")
        included |= set(decks)

    # every deck is used, directly or through another deck
    nested = {os.path.join(BENCHES, line.split()[1]) for deck in included for line in statements(open(deck).read())
              if line.lower().startswith(".include")}
    spare = {os.path.join(BENCHES, name) for name in os.listdir(BENCHES) if name.endswith(".spice")}
    spare -= included | nested
    assert not spare, f"decks no wrapper includes: {sorted(spare)}"


def test_wrapper_checks_catch_a_broken_wrapper(load_bench):
    print("wrappers with a parameter missing, one too many, a missing deck and no deck")
    pfdcp = load_bench("pfdcp")
    good = pfdcp.transient_deck("/h.spice", "/n.spice", -2.7e-12, "servo.txt", 4, 1.03e-8)
    assert check_wrapper(good) == [pfdcp.SERVO_DECK]
    broken = [good.replace(" iosc=1.030000e-08", ""), good.replace(".param ", ".param spare=1 "),
              good.replace(" code2=1", " code2=1 code2=0"), good.replace("pfdcp_servo.spice", "pfdcp_nokit.spice"),
              good.replace(f".include {pfdcp.SERVO_DECK}", "")]
    for text in broken:
        with pytest.raises(MeasureError):
            check_wrapper(text)


def test_a_deck_that_takes_an_unnamed_parameter_fails(load_bench, tmp_path):
    print("lock_sense deck whose comments leave out clear_at")
    pfdcp = load_bench("pfdcp")
    text = pfdcp.sense_deck("/h.spice", "/n.spice", 1.2)
    assert check_wrapper(text) == [pfdcp.SENSE_DECK]
    copy = tmp_path / "pfdcp_sense.spice"
    copy.write_text(open(pfdcp.SENSE_DECK).read().replace("clear_at, where clear falls, ", ""))
    with pytest.raises(MeasureError):
        check_wrapper(text.replace(pfdcp.SENSE_DECK, str(copy)), str(tmp_path))


def test_every_bench_deck_opens_with_a_title():
    for name in sorted(os.listdir(BENCHES)):
        if name.endswith(".spice"):
            first = open(os.path.join(BENCHES, name)).readline()
            print(f"{name}: {first.strip()}")
            assert re.fullmatch(r"\* \S.*\n", first)


def test_ranges_in_comments_name_each_member():
    words = named_in("* the wrapper sets the band bits bit0 to bit2 and code0 to code2")
    assert {"bit0", "bit1", "bit2", "code1"} <= words
    assert "bit3" not in words and "code3" not in words
