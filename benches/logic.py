import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import cosim  # noqa: E402

VDD = 1.2
LSB = 0.5e-3
WORKERS = 2
OUTPUTS = ("sh", "cclk", "chop", "half", "done", "g16", "t5", "t4", "t3", "t2", "t1", "t0")
BITS = ("t5", "t4", "t3", "t2", "t1", "t0")
RECORD = ("code", "t_done", "dones", "half_end", "sh_end", "off_rail", "g16_early", "g16_rise", "g16_fall",
          "code_moves")
RESET_SOURCES = ("benches/zifamp_cal_reset_tb.sv", "rtl/zifamp_cal.sv")
RESET_SAMPLES = 273
RESET_DECISIONS = 31
RESET_CHOPS = 11

# en rises at 1 us; done follows 20 wait cycles, six decisions of 3 cycles and one to close
EN_RISE = 1e-6
DONE_AFTER = (19.0e-6, 19.6e-6)
CYCLE = 500e-9

# en dropped and raised again: in the third decision while sh is high and before its strobe, and in the
# fourth while cclk is high
TIMING = {
    "plain": dict(en_drop=1, en_again=2, stop=22e-6),
    "drop_sh": dict(en_drop=15.2e-6, en_again=17.0e-6, stop=41e-6),
    "drop_cclk": dict(en_drop=17.1e-6, en_again=18.5e-6, stop=40e-6),
    "highgain_cal": dict(en_drop=1, en_again=2, highgain_on=0.5e-6, highgain_off=1, stop=22e-6),
    "highgain_after": dict(en_drop=1, en_again=2, highgain_on=22.1e-6, highgain_off=23.6e-6, stop=24.5e-6),
}
# g16 is a register loaded on the rising clk edge, so it follows highgain or done within one cycle
FOLLOW = CYCLE + 20e-9


def expected_code(offset_lsb):
    """Signed code that the search must end on for an offset in LSB, or None where +0 and -0 both hold.

    The trim must oppose the offset, so a positive offset takes the magnitude to trimp (t5 low), which
    the code reads as positive. The half-LSB cell makes the search round, and the range ends at 31.
    """
    magnitude = min(31, math.floor(abs(offset_lsb) + 0.5))
    if magnitude == 0:
        return None
    return magnitude if offset_lsb > 0 else -magnitude


def cases():
    """(name, offset in LSB, kind) for every planted offset; kind is a key of TIMING."""
    found = [("zero", 0.0, "plain")]
    for offset in (0.3, 2.2, 5.7, 9.1, 13.4, 17.8, 22.6, 27.3):
        found += [(f"range_{offset:+.1f}", offset, "plain"), (f"range_{-offset:+.1f}", -offset, "plain")]
    for boundary in range(31):
        for side in (-0.1, 0.1):
            offset = round(boundary + 0.5 + side, 1)
            found += [(f"round_{offset:+.1f}", offset, "plain"), (f"round_{-offset:+.1f}", -offset, "plain")]
    for offset in (31.0, 31.4, 35.0):
        found += [(f"end_{offset:+.1f}", offset, "plain"), (f"end_{-offset:+.1f}", -offset, "plain")]
    for kind in ("drop_sh", "drop_cclk"):
        for offset in (7.3, -19.8):
            found.append((f"{kind}_{offset:+.1f}", offset, kind))
    for offset in (5.7, -22.6, 12.6, -0.7):
        found.append((f"highgain_cal_{offset:+.1f}", offset, "highgain_cal"))
    for offset in (9.1, -27.3):
        found.append((f"highgain_after_{offset:+.1f}", offset, "highgain_after"))
    return found


def case_deck(offset_lsb, kind):
    params = cosim.read_params(ROOT / "model/nominal.inc")
    params["zm_vos"] = f"{offset_lsb * LSB:.6g}"
    timing = dict(TIMING[kind])
    stop = timing.pop("stop")
    level = VDD / 2
    lines = [
        "zifamp calibration logic around the model, one case",
        cosim.circuit(params, VDD, **timing),
        ".control",
        f"tran 10n {stop}",
        f"meas tran t_done when v(done) = {level} rise=1",
        f"let up = v(done) gt {level}",
        "let n = length(up) - 1",
        "let m = n - 1",
        "let dones = mean(up[1,n] gt up[0,m]) * n",
        cosim.CODE,
        "let half_end = v(half)[last]",
        "let sh_end = v(sh)[last]",
        "let off_rail = 0",
    ]
    for name in OUTPUTS:
        lines.append(f"let off_rail = off_rail + (v({name})[last] gt {0.1 * VDD}) * (v({name})[last] lt {0.9 * VDD})")
    # a measure that finds no edge keeps the value set before it
    lines += [
        "let g16_early = 0",
        "let g16_rise = 0",
        "let g16_fall = 0",
        "meas tran g16_early max v(g16) from=0 to=$&t_done",
        f"meas tran g16_rise when v(g16) = {level} rise=1",
        f"meas tran g16_fall when v(g16) = {level} fall=1",
        "let code_moves = 0",
        "let held_from = t_done + 20n",
    ]
    for name in BITS:
        lines += [f"meas tran high_{name} max v({name}) from=$&held_from to={stop}",
                  f"meas tran low_{name} min v({name}) from=$&held_from to={stop}",
                  f"let code_moves = code_moves + ((high_{name} - low_{name}) gt {level})"]
    lines += [
        "echo \"case 0 code $&code t_done $&t_done dones $&dones half_end $&half_end sh_end $&sh_end"
        " off_rail $&off_rail g16_early $&g16_early g16_rise $&g16_rise g16_fall $&g16_fall"
        " code_moves $&code_moves\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def judge(name, offset_lsb, kind, record):
    """Checks of one case as (name, passed, detail)."""
    if record is None:
        return [(f"{name} runs", False, "no readable record")]
    timing = TIMING[kind]
    expected = expected_code(offset_lsb)
    code = int(record["code"])
    restart = kind.startswith("drop")
    start = timing["en_again"] if restart else EN_RISE
    t_done = record["t_done"]
    done_after = t_done - start
    checks = [
        (f"{name} code", code == expected if expected is not None else code == 0,
         f"expected {'+-0' if expected is None else expected}, got {code}"),
        (f"{name} done time", DONE_AFTER[0] <= done_after <= DONE_AFTER[1],
         f"done {done_after * 1e6:.3f} us after en, expected {DONE_AFTER[0] * 1e6:.1f} to {DONE_AFTER[1] * 1e6:.1f}"),
        (f"{name} half and sh low at the end", max(record["half_end"], record["sh_end"]) < VDD / 2,
         f"half {record['half_end']:.3g} V, sh {record['sh_end']:.3g} V"),
        (f"{name} outputs at a rail at the end", record["off_rail"] == 0,
         f"{record['off_rail']:.0f} outputs between 10 and 90 % of vdd"),
        (f"{name} code held after done", record["code_moves"] == 0,
         f"{record['code_moves']:.0f} code bits moved after done"),
        (f"{name} g16 low until done", record["g16_early"] < VDD / 2,
         f"g16 up to {record['g16_early']:.3g} V before done"),
    ]
    if restart:
        checks.append((f"{name} done rises only after the restart",
                       record["dones"] == 1 and t_done > timing["en_again"],
                       f"{record['dones']:.0f} rising edges, first at {t_done * 1e6:.3f} us"))
    else:
        checks.append((f"{name} done rises once", record["dones"] == 1, f"{record['dones']:.0f} rising edges"))

    rise, fall = record["g16_rise"], record["g16_fall"]
    if kind == "highgain_cal":
        checks.append((f"{name} g16 follows done", t_done < rise <= t_done + FOLLOW and fall == 0,
                       f"g16 rises {(rise - t_done) * 1e9:.0f} ns after done, falls at {fall * 1e6:.3f} us"))
    elif kind == "highgain_after":
        on, off = timing["highgain_on"], timing["highgain_off"]
        checks += [
            (f"{name} g16 follows highgain up", on < rise <= on + FOLLOW,
             f"g16 rises {(rise - on) * 1e9:.0f} ns after highgain"),
            (f"{name} g16 follows highgain down", off < fall <= off + FOLLOW,
             f"g16 falls {(fall - off) * 1e9:.0f} ns after highgain"),
        ]
    else:
        checks.append((f"{name} g16 stays low", rise == 0, f"g16 rises at {rise * 1e6:.3f} us"))
    return checks


def run_case(folder, index, case):
    name, offset_lsb, kind = case
    try:
        found = cosim.records(cosim.run(case_deck(offset_lsb, kind), folder, 120, f"case_{index:03d}"), "case",
                              RECORD)
    except ValueError:
        found = []
    return judge(name, offset_lsb, kind, found[0] if len(found) == 1 else None)


# tracking: times in ns. The clock rises at 250 + 500 k ns and falls at 500 k ns
RISE = 250
PERIOD = 500
NOISE_GAIN = {False: 1 + 4e3 / 1.1e3, True: 1 + 16e3 / 1.1e3}
PAIRS = (4, 16, 64, 256)
RUN_LIMIT = 64
CAL_EDGES = 38
# the reference refuses a decision closer than this to a comparator threshold, or an input change this close
# to a clock edge
MARGIN = 0.15e-3
GUARD = 20
SETTLE = 50
GLITCH = 20e-9
CHANGE_WITHIN = 0.5e-6
EDGE_WITHIN = 0.1e-6
TRACK_FIELDS = ("off_rail",)


def level_at(wave, time):
    """Value of a piecewise constant wave [(time, value), ...] at a time; the first entry is at 0."""
    value = wave[0][1]
    for start, level in wave:
        if start <= time:
            value = level
    return value


def track_reference(case):
    """Expected done edges, code changes while done is high and g16 edges of a tracking case, from the
    tracker's rules at the level of clock edges; times in ns. An ambiguous decision raises ValueError."""
    waves = {name: case[name] for name in ("en", "track", "highgain", "rate", "offset")}
    comp_vos = case.get("comp_vos", 0.0)
    # en acts at once and is first seen on a rising edge; the other inputs are read on both edges
    for name in ("en", "track", "highgain", "rate"):
        for start, _ in waves[name][1:]:
            near = [(start - RISE) % PERIOD, -(start - RISE) % PERIOD]
            if name != "en":
                near += [start % PERIOD, -start % PERIOD]
            if min(near) < GUARD:
                raise ValueError(f"{case['name']}: {name} changes within {GUARD} ns of a clock edge")

    dones, changes, g16_edges = [], [], []
    state = {}

    def clear():
        state.update(code=0, done=False, cal_start=None, g16=False, track_reg=False, rate_reg=0, running=False,
                     cycle=1, window=None, chop=False, restart_seen=False, done_seen=False, first=False, pairs=0,
                     up=0, down=0, last=None, needed=1, run=0)

    def decision(start, chopped):
        """Output high as the logic reads it, at every instant the window's strobe can take."""
        found = set()
        for instant in (start, start + PERIOD / 2, start + PERIOD):
            for moment in (instant - SETTLE, instant):
                residual = level_at(waves["offset"], moment) - state["code"]
                out = -NOISE_GAIN[state["g16"]] * LSB * residual
                threshold = -comp_vos if chopped else comp_vos
                if abs(out - threshold) < MARGIN:
                    raise ValueError(f"{case['name']}: output {out * 1e3:.3f} mV at {moment} ns is too near "
                                     f"the comparator's threshold")
                found.add(out > threshold)
        if len(found) != 1:
            raise ValueError(f"{case['name']}: the window at {start} ns sees both signs")
        return found.pop()

    clear()
    enabled = False
    time = 0
    while time <= case["stop"]:
        rising = (time - RISE) % PERIOD == 0
        if not level_at(waves["en"], time):
            if enabled and state["g16"]:
                g16_edges.append((max(start for start, _ in waves["en"] if start <= time), False))
            enabled = False
            clear()
            time += PERIOD // 2
            continue
        enabled = True

        if rising:
            done_before = state["done"]
            if state["cal_start"] is None:
                state["cal_start"] = time
            elif not state["done"] and time == state["cal_start"] + CAL_EDGES * PERIOD:
                held = {level_at(waves["offset"], moment)
                        for moment in range(state["cal_start"] - PERIOD, time + 1, PERIOD // 2)}
                if len(held) != 1:
                    raise ValueError(f"{case['name']}: the offset changes during the search")
                offset = held.pop()
                code = expected_code(offset)
                if code is None or abs(abs(offset) % 1 - 0.5) < 0.15:
                    raise ValueError(f"{case['name']}: the search's code for {offset} LSB is not certain")
                state.update(code=code, done=True)
                dones.append((time, code))

            track, rate = level_at(waves["track"], time), level_at(waves["rate"], time)
            g16_next = done_before and bool(level_at(waves["highgain"], time))
            restart = (track and not state["track_reg"]) or g16_next != state["g16"] or rate != state["rate_reg"]
            running_next = done_before and track and not restart
            if g16_next != state["g16"]:
                g16_edges.append((time, g16_next))
            if running_next and (not state["running"] or state["cycle"]):
                state.update(window=time, cycle=0)
            else:
                state["cycle"] = 1
            state.update(track_reg=track, rate_reg=rate, g16=g16_next, restart_seen=restart, running=running_next)

        elif not state["done_seen"]:
            state["done_seen"] = state["done"]
        elif not state["running"]:
            state.update(first=False, pairs=0, up=0, down=0, chop=False)
            if state["restart_seen"]:
                state.update(needed=1, run=0)
        elif state["cycle"]:
            still = (level_at(waves["track"], time) and level_at(waves["rate"], time) == state["rate_reg"]
                     and bool(level_at(waves["highgain"], time)) == state["g16"])
            chopped = state["chop"]
            state["chop"] = not chopped
            if still:
                high = decision(state["window"], chopped)
                if not chopped:
                    state["first"] = high
                else:
                    state["up"] += not state["first"] and not high
                    state["down"] += state["first"] and high
                    state["pairs"] += 1
                    if state["pairs"] == PAIRS[state["rate_reg"]]:
                        step_window(state, PAIRS[state["rate_reg"]], time, changes)
        time += PERIOD // 2
    return {"dones": dones, "changes": changes, "g16": g16_edges}


def step_window(state, pairs, time, changes):
    """End of a window of pairs: the 7/8 majority, saturation and the reversal run."""
    up = 8 * state["up"] >= 7 * pairs
    down = 8 * state["down"] >= 7 * pairs
    state.update(pairs=0, up=0, down=0)
    direction = 1 if up else -1 if down else 0
    if direction == 0 or abs(state["code"] + direction) > 31:
        state["run"] = 0
        return
    if state["last"] is None or state["last"] == direction:
        state.update(needed=1, run=0)
    elif state["run"] + 1 >= state["needed"]:
        state.update(needed=min(2 * state["needed"], RUN_LIMIT), run=0)
    else:
        state["run"] += 1
        return
    state.update(code=state["code"] + direction, last=direction)
    changes.append((time, state["code"]))


def wave_text(wave, scale=1.0):
    """A piecewise constant wave in ns as an ngspice pwl with 1 ns steps."""
    points = [f"0 {wave[0][1] * scale:.6g}"]
    for (_, before), (start, level) in zip(wave, wave[1:]):
        points += [f"{start}n {before * scale:.6g}", f"{start + 1}n {level * scale:.6g}"]
    return f"pwl({' '.join(points)})"


def track_case(name, offset, stop_us, track=((0, 0), (21100, 1)), rate=((0, 0),), highgain=((0, 0),),
               en=((0, 0), (1000, 1)), comp_vos=0.0, step="10n"):
    """A tracking case: waves in ns and LSB, the comparator's offset in V at the output."""
    return {"name": name, "offset": list(offset), "stop": int(stop_us * 1000), "track": list(track),
            "rate": list(rate), "highgain": list(highgain), "en": list(en), "comp_vos": comp_vos, "step": step}


def pair_pattern(search, levels, stop_us, first=21750, lead=200):
    """Offset at search through the search, then levels[k % len(levels)] in pair k of a run starting at
    first, each set lead ns ahead of its pair."""
    wave = [(0, search)]
    start, index = first, 0
    while start < stop_us * 1000:
        wave.append((start - lead, levels[index % len(levels)]))
        start, index = start + 2 * PERIOD * 2, index + 1
    return wave


def window_pattern(search, levels, stop_us, first=21750, lead=200):
    """Offset at search through the search, then levels[k % len(levels)] in window k of a run starting
    at first."""
    wave = [(0, search)]
    start, index = first, 0
    while start < stop_us * 1000:
        wave.append((start - lead, levels[index % len(levels)]))
        start, index = start + 2 * PERIOD, index + 1
    return wave


def track_cases():
    """Tracking and gain cases. Tracking starts at 21.1 us, so windows run from 21.75 us, and the offset
    changes 0.2 us ahead of a window."""
    found = [
        # quiet offsets, tracked and then dithered between the two nearest codes
        track_case("track_up_6", [(0, 3.3), (29550, 9.3)], 150),
        track_case("track_down_8", [(0, -5.2), (29550, -13.6)], 150),
        track_case("track_down_2", [(0, 12.3), (29550, 10.7)], 120),
        track_case("track_up_18", [(0, -20.3), (29550, -2.6)], 230),
        track_case("track_up_1", [(0, -7.7), (29550, -6.8)], 120),
        # comparator offset wider than the residual
        track_case("track_deadband_pos", [(0, 7.3), (39550, 7.7), (79550, 8.7)], 130, comp_vos=2e-3),
        track_case("track_deadband_neg", [(0, -10.7), (39550, -11.3), (79550, -12.2)], 130, comp_vos=-2e-3),
        # votes split between the signs, or pairs that disagree
        track_case("track_split_3_of_4", pair_pattern(3.3, [9.3, 9.3, 9.3, -2.7], 100), 100),
        track_case("track_split_14_of_16", pair_pattern(6.3, [16.3] * 7 + [-3.7], 130), 130, rate=[(0, 1)]),
        track_case("track_split_13_of_16", pair_pattern(6.3, [16.3] * 13 + [-3.7] * 3, 130), 130, rate=[(0, 1)]),
        track_case("track_split_pairs", window_pattern(3.3, [9.3, -2.7], 60), 60),
        # both ends, and through zero both ways
        track_case("track_top", [(0, 29.3), (29550, 36), (69550, 29.2)], 130),
        track_case("track_bottom", [(0, -29.7), (29550, -38)], 80),
        track_case("track_zero", [(0, 2.3), (29550, -2.7), (89550, 1.4)], 170),
        # every rate
        track_case("track_rate_1", [(0, 4.3), (29550, 8.3)], 170, rate=[(0, 1)]),
        track_case("track_rate_2", [(0, -4.3), (29550, -6.3)], 300, rate=[(0, 2)]),
        track_case("track_rate_3", [(0, 4.3), (29550, 6.3)], 600, rate=[(0, 3)]),
        # reversal runs of 1 to 64 windows, and 64 once more
        track_case("track_reversals", [(0, 3.3)], 1600),
        # restarts: track dropped and raised mid-window, a new gain, a new rate
        track_case("track_restart_track", [(0, 3.3)], 270, track=[(0, 0), (21100, 1), (181050, 0), (184400, 1)]),
        track_case("track_restart_g16", [(0, 3.3)], 260, highgain=[(0, 0), (150600, 1), (200600, 0)]),
        track_case("track_restart_rate", [(0, 3.3)], 290, rate=[(0, 0), (150600, 1)]),
        # en dropped while tracking, then a new search
        track_case("track_en_drop", [(0, -6.3)], 170, en=[(0, 0), (1000, 1), (80600, 0), (84300, 1)]),
        # highgain while tracking narrows the dead band from 1.7 to 0.5 LSB
        track_case("track_highgain", [(0, 5.3), (29550, 6.4)], 150, highgain=[(0, 0), (70600, 1), (120600, 0)],
                   comp_vos=4e-3),
        # gain select: en dropped while g16 is high, and highgain toggled in the search
        track_case("gain_en_drop", [(0, 9.3)], 75, track=[(0, 0)], highgain=[(0, 0), (30600, 1)],
                   en=[(0, 0), (1000, 1), (40600, 0), (45300, 1)]),
        track_case("gain_toggle_low", [(0, -14.3)], 30, track=[(0, 0)],
                   highgain=[(0, 0), (12100, 1), (13600, 0), (16100, 1), (18400, 0)]),
        track_case("gain_toggle_high", [(0, 17.7)], 30, track=[(0, 0)],
                   highgain=[(0, 0), (12100, 1), (13600, 0), (16100, 1)]),
    ]
    return found


def track_deck(case, name):
    params = cosim.read_params(ROOT / "model/nominal.inc")
    params["zm_vos"] = "0"
    params["zm_comp_vos"] = f"{case['comp_vos']:.6g}"
    rate1 = [(start, level // 2) for start, level in case["rate"]]
    rate0 = [(start, level % 2) for start, level in case["rate"]]
    waves = {"Ven": wave_text(case["en"], VDD), "Vtrack": wave_text(case["track"], VDD),
             "Vhighgain": wave_text(case["highgain"], VDD), "Vrate1": wave_text(rate1, VDD),
             "Vrate0": wave_text(rate0, VDD)}
    bits = " + ".join(f"{2 ** (4 - index)} * (v({bit}) gt {VDD / 2})" for index, bit in enumerate(BITS[1:]))
    lines = [
        "zifamp calibration logic around the model, one tracking case",
        cosim.circuit(params, VDD, waves=waves),
        # the offset at the ota input, through the model's noise input
        f"Voffset zm_ota_noise 0 {wave_text(case['offset'], LSB)}",
        ".control",
        f"tran {case['step']} {case['stop']}n",
        f"let tcode = (1 - 2 * (v(t5) gt {VDD / 2})) * ({bits})",
        "let vdone = v(done)",
        "let vg16 = v(g16)",
        "let vsh = v(sh)",
        "let vhalf = v(half)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.data tcode vdone vg16 vsh vhalf",
        "let last = length(time) - 1",
        "let off_rail = 0",
    ]
    for output in OUTPUTS:
        lines.append(f"let off_rail = off_rail + (v({output})[last] gt {0.1 * VDD})"
                     f" * (v({output})[last] lt {0.9 * VDD})")
    lines += ["echo \"tracking 0 off_rail $&off_rail\"", ".endc", ".end", ""]
    return "\n".join(lines)


def read_trace(path):
    """Rows of time, code, done, g16, sh and half from a wrdata file; a short or garbled file raises."""
    text = Path(path).read_text().splitlines()
    if not text or text[0].split() != ["time", "tcode", "vdone", "vg16", "vsh", "vhalf"]:
        raise ValueError(f"{path} has no trace header")
    rows = []
    for line in text[1:]:
        words = line.split()
        if len(words) != 6:
            raise ValueError(f"garbled trace line in {path}: {line!r}")
        rows.append(tuple(float(word) for word in words))
    if len(rows) < 2:
        raise ValueError(f"{path} holds no trace")
    return rows


def trace_record(rows):
    """Done edges with the code at each rise, code changes while done is high, g16 edges, and the points
    where sh or half is high while done is high. Code values shorter than GLITCH are bit skew."""
    level = VDD / 2
    steady = []
    for row in rows:
        code = round(row[1])
        if steady and steady[-1][1] == code:
            continue
        steady.append((row[0], code))
    kept = []
    for index, (start, code) in enumerate(steady):
        end = steady[index + 1][0] if index + 1 < len(steady) else rows[-1][0] + 1
        if end - start >= GLITCH and (not kept or kept[-1][1] != code):
            kept.append((start, code))

    def code_at(time):
        value = kept[0][1]
        for start, code in kept:
            if start <= time:
                value = code
        return value

    dones, done_intervals, g16_edges = [], [], []
    high_while_done = 0
    done_high, g16_high, rise = rows[0][2] > level, rows[0][3] > level, None
    for time, _, done, g16, sh, half in rows:
        if (done > level) != done_high:
            done_high = done > level
            if done_high:
                rise = time
                dones.append((time, code_at(time + GLITCH)))
            else:
                done_intervals.append((rise, time))
                rise = None
        if (g16 > level) != g16_high:
            g16_high = g16 > level
            g16_edges.append((time, g16_high))
        high_while_done += done_high and (sh > level or half > level)
    if rise is not None:
        done_intervals.append((rise, rows[-1][0]))
    changes = [(start, code) for start, code in kept
               if any(low + GLITCH < start < high for low, high in done_intervals)]
    return {"dones": dones, "changes": changes, "g16": g16_edges, "high_while_done": high_while_done,
            "final": kept[-1][1]}


def judge_track(case, expected, record):
    """Checks of one tracking case against the reference, as (name, passed, detail)."""
    name = case["name"]
    if record is None:
        return [(f"{name} runs", False, "no readable record")]

    def listed(items, digits=3):
        return ", ".join(f"{code:+d} at {time * 1e6:.{digits}f}" for time, code in items) or "none"

    def edges(items):
        return ", ".join(f"{'up' if high else 'down'} at {time * 1e6:.3f}" for time, high in items) or "none"

    want_dones = [(time * 1e-9, code) for time, code in expected["dones"]]
    want_changes = [(time * 1e-9, code) for time, code in expected["changes"]]
    want_g16 = [(time * 1e-9, high) for time, high in expected["g16"]]
    final = sorted(want_dones + want_changes)[-1][1] if level_at(case["en"], case["stop"]) else 0
    changes = record["changes"]
    checks = [
        (f"{name} done and its code", len(record["dones"]) == len(want_dones) and all(
            abs(got[0] - want[0]) <= EDGE_WITHIN and got[1] == want[1]
            for got, want in zip(record["dones"], want_dones)),
         f"expected {listed(want_dones)} us, got {listed(record['dones'])} us"),
        (f"{name} code changes", [code for _, code in changes] == [code for _, code in want_changes],
         f"expected {len(want_changes)}, got {len(changes)}"),
        (f"{name} change times", len(changes) == len(want_changes) and all(
            abs(got[0] - want[0]) <= CHANGE_WITHIN for got, want in zip(changes, want_changes)),
         f"expected {listed(want_changes, 2)} us, got {listed(changes, 2)} us"),
        (f"{name} final code", record["final"] == final, f"expected {final:+d}, got {record['final']:+d}"),
        (f"{name} g16 edges", len(record["g16"]) == len(want_g16) and all(
            abs(got[0] - want[0]) <= EDGE_WITHIN and got[1] == want[1] for got, want in zip(record["g16"], want_g16)),
         f"expected {edges(want_g16)} us, got {edges(record['g16'])} us"),
        (f"{name} sh and half low while done", record["high_while_done"] == 0,
         f"{record['high_while_done']} points high"),
        (f"{name} outputs at a rail at the end", record["off_rail"] == 0,
         f"{record['off_rail']:.0f} outputs between 10 and 90 % of vdd"),
    ]
    return checks


def run_track_case(folder, index, case):
    try:
        expected = track_reference(case)
    except ValueError as error:
        return [(f"{case['name']} reference", False, str(error))]
    name = f"track_{index:03d}"
    try:
        output = cosim.run(track_deck(case, name), folder, 600, name)
        found = cosim.records(output, "tracking", TRACK_FIELDS)
        if len(found) != 1:
            raise ValueError("no single record")
        record = trace_record(read_trace(Path(folder) / f"{name}.data"))
        record.update(found[0])
    except (ValueError, RuntimeError, OSError, subprocess.TimeoutExpired):
        record = None
    return judge_track(case, expected, record)


def reset_test(folder):
    """Icarus reset test: unknown output bits, counted over every sample; a short or missing report fails."""
    binary = folder / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / name) for name in RESET_SOURCES],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60, check=True)
    (folder / "reset_tb.log").write_text(result.stdout)
    return parse_reset(result.stdout)


def parse_reset(text):
    """Unknown output bits; the run must have taken every sample, made every decision, raised chop in every
    pair and raised done once."""
    counts = {}
    for name in ("decisions", "chop_rises", "done_rises", "samples", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"reset test printed no single {name} line")
        counts[name] = int(found[0])
    if counts["samples"] != RESET_SAMPLES:
        raise ValueError(f"reset test took {counts['samples']} samples, not {RESET_SAMPLES}")
    if counts["decisions"] != RESET_DECISIONS:
        raise ValueError(f"reset test saw {counts['decisions']} decisions, not {RESET_DECISIONS}")
    if counts["chop_rises"] != RESET_CHOPS:
        raise ValueError(f"chop rose {counts['chop_rises']} times in the reset test, not {RESET_CHOPS}")
    if counts["done_rises"] != 1:
        raise ValueError(f"done rose {counts['done_rises']} times in the reset test, not once")
    return counts["unknown_outputs"]


def main(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    unknown = reset_test(folder)

    work = cosim.prepare(folder / "cases")
    tracking = sorted(enumerate(track_cases()), key=lambda item: -item[1]["stop"])
    with ThreadPoolExecutor(WORKERS) as pool:
        # the longest records first, so that they do not finish last
        results = list(pool.map(lambda item: run_track_case(work, *item), tracking))
        results += list(pool.map(lambda item: run_case(work, *item), enumerate(cases())))

    failures = 0
    for checks in results:
        for name, passed, detail in checks:
            print(f"check {name}: {'pass' if passed else 'FAIL'} ({detail})")
            failures += not passed
    print(f"checks = {sum(len(checks) for checks in results)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
