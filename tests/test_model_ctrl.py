# ------------------------------------------------------------------------------------------------
# test_model_ctrl.py: the model's sequencer against ctrl and its datasheet
# ------------------------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import logic  # noqa: E402

RTL = ROOT / "rtl" / "ctrl.sv"
DATASHEET = ROOT / "doc" / "ctrl.md"

# datasheet rows that the REF-domain model has no use for
DIV_DOMAIN_ONLY = {"WATCHDOG"}


# ------------------------------------------------------------------------------------------------
# readers
# ------------------------------------------------------------------------------------------------
def numbers(text):
    return tuple(float(x) if "." in x else int(x) for x in re.findall(r"\d+(?:\.\d+)?", text))


def datasheet_constants(text):
    """Rows of the constants table as name -> value cell."""
    section = re.search(r"^## \d+\. Constants$(.*?)^## ", text, re.M | re.S)
    if section is None:
        raise ValueError("datasheet: no constants section")
    rows = {}
    for line in section.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 4 or not re.fullmatch(r"[A-Z][A-Z0-9_]*", cells[0]):
            continue
        rows[cells[0]] = cells[1]
    if not rows:
        raise ValueError("datasheet: the constants table has no rows")
    return rows


def datasheet_value(name, cell):
    """A table cell as the model writes the constant."""
    if name == "KI_LOCK":
        table = [None] * 16
        for ki, low, high in re.findall(r"(\d+) for TRIM (\d+)(?: to (\d+))?", cell):
            for trim in range(int(low), int(high or low) + 1):
                table[trim] = int(ki)
        if None in table:
            raise ValueError(f"datasheet: KI_LOCK does not cover every TRIM: {cell!r}")
        return tuple(table)
    value = numbers(cell)
    if not value:
        raise ValueError(f"datasheet: {name} holds no number: {cell!r}")
    return value[0] if len(value) == 1 else value


def model_value(name):
    value = getattr(logic, name)
    if name == "BAND_CHECK":
        return value
    return tuple(value) if isinstance(value, (tuple, list)) else value


def datasheet_trim_table(text):
    """d -> TRIM from the datasheet's table of the gain measure."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.startswith("| d (counts) |")]
    if len(heads) != 1 or not lines[heads[0] + 2].startswith("| TRIM |"):
        raise ValueError("datasheet: no TRIM table")
    lines = [lines[heads[0]], lines[heads[0] + 2]]
    counts = [cell.strip() for cell in lines[0].strip().strip("|").split("|")][1:]
    trims = [int(cell) for cell in lines[1].strip().strip("|").split("|")[1:]]
    table = {}
    for cell, trim in zip(counts, trims):
        if "and up" in cell:
            low = numbers(cell)[0]
            for d in range(low, 64):
                table[d] = trim
            continue
        bounds = numbers(cell)
        if " to " in cell:
            bounds = range(bounds[0], bounds[1] + 1)
        for d in bounds:
            table[d] = trim
    return table


def rtl_localparams(text):
    values = {}
    for name, expression in re.findall(r"localparam\s+(?:int|logic\s*\[[^\]]*\])\s+(\w+)\s*=\s*([^;]+);", text):
        plain = re.sub(r"\d+'d(\d+)", r"\1", expression).strip()
        if re.fullmatch(r"[\d\s<>()+\-*]+", plain):
            values[name] = eval(plain)  # digits and shifts only
    return values


def rtl_function_returns(text, name):
    body = re.search(rf"function automatic [^;]*\b{name}\(.*?endfunction", text, re.S)
    if body is None:
        raise ValueError(f"rtl: no function {name}")
    return body.group(0)


def rtl_trim_table(text):
    body = rtl_function_returns(text, "trim_of")
    steps = [(int(d), int(trim)) for d, trim in re.findall(r"d >= 10'd(\d+)\)\s*return 4'd(\d+);", body)]
    last = re.search(r"else\s+return 4'd(\d+);", body)
    if not steps or last is None:
        raise ValueError("rtl: trim_of unreadable")
    table = {}
    for d in range(logic.D_MIN, 64):
        table[d] = next((trim for low, trim in steps if d >= low), int(last.group(1)))
    return table


def rtl_gears(text, name):
    body = rtl_function_returns(text, name)
    return tuple(int(v) for v in re.findall(r"return 20'd(\d+);", body))


def rtl_ki_lock(text):
    found = re.search(r"assign ki_lock = \(trim_q >= 4'd(\d+)\) \? 6'd(\d+) : 6'd(\d+);", text)
    if found is None:
        raise ValueError("rtl: ki_lock unreadable")
    threshold, high, low = map(int, found.groups())
    return tuple(high if trim >= threshold else low for trim in range(16))


# ------------------------------------------------------------------------------------------------
# readers on known text
# ------------------------------------------------------------------------------------------------
def test_readers_on_known_text():
    sheet = ("## 3. Constants\n\n| name | value | unit | use |\n|---|---|---|---|\n"
             "| KP2 | 4, 2 | LSB | x |\n| KI_LOCK | 1 for TRIM 0 to 13, 2 for TRIM 14, 3 for TRIM 15 | LSB | y |\n"
             "| D_NOM | 15.9 | edges | z |\n\n## 4. Next\n")
    rows = datasheet_constants(sheet)
    assert datasheet_value("KP2", rows["KP2"]) == (4, 2)
    assert datasheet_value("KI_LOCK", rows["KI_LOCK"]) == (1,) * 14 + (2, 3)
    assert datasheet_value("D_NOM", rows["D_NOM"]) == 15.9
    with pytest.raises(ValueError, match="cover every TRIM"):
        datasheet_value("KI_LOCK", "1 for TRIM 0 to 11")
    with pytest.raises(ValueError, match="no constants section"):
        datasheet_constants("## 3. Other\n")
    assert rtl_localparams("localparam logic [9:0]  SETTLE = 10'd6;\nlocalparam int KF = 8192;\n"
                           "localparam logic [19:0] MID = 20'd32 << 14;") == \
        {"SETTLE": 6, "KF": 8192, "MID": 32 << 14}


# ------------------------------------------------------------------------------------------------
# model against the datasheet
# ------------------------------------------------------------------------------------------------
def test_model_constants_match_the_datasheet():
    rows = datasheet_constants(DATASHEET.read_text())
    missing = sorted(set(rows) - DIV_DOMAIN_ONLY - set(dir(logic)))
    assert not missing, f"datasheet constants the model lacks: {missing}"
    differ = {name: (cell, model_value(name)) for name, cell in rows.items()
              if name not in DIV_DOMAIN_ONLY and datasheet_value(name, cell) != model_value(name)}
    assert not differ, f"datasheet and model/logic.py disagree: {differ}"


def test_model_trim_table_matches_the_datasheet():
    table = datasheet_trim_table(DATASHEET.read_text())
    assert {d: logic.trim_of_difference(d) for d in table} == table


# ------------------------------------------------------------------------------------------------
# model against the RTL
# ------------------------------------------------------------------------------------------------
def test_model_constants_match_the_rtl():
    text = RTL.read_text()
    rtl = rtl_localparams(text)
    expected = {
        "MID_VALUE": logic.MID_VALUE, "LOW_VALUE": logic.GAIN_CODES[0] << logic.FRAC_W,
        "HIGH_VALUE": logic.GAIN_CODES[1] << logic.FRAC_W, "MID_BAND": logic.MID_BAND,
        "TARGET": logic.TARGET, "PLAUS_LOW": logic.PLAUSIBLE, "START_LOW": logic.START_COUNT[0],
        "START_HIGH": logic.START_COUNT[1], "SETTLE": logic.SETTLE, "WINDOW_S": logic.WINDOW_S,
        "WINDOW_A": logic.WINDOW_A, "WINDOW_B": logic.WINDOW_B, "D_MIN": logic.D_MIN,
        "E_SAT": logic.E_SAT, "KF": logic.KF, "KPF": logic.KPF, "FLL_MIN": logic.FLL_MIN,
        "FLL_HOLD": logic.FLL_HOLD, "CHECK_HIGH": logic.CHECK_HIGH, "CHECK_LOW": logic.CHECK_LOW,
        "GEAR_DECISIONS": logic.GEAR_MIN[0], "GEAR_CHANGES": logic.GEAR_MIN[1],
        "PLL_RUN": logic.PLL_BLOCK, "PLL_HOLD": logic.PLL_HOLD, "HOLD": logic.HOLD, "RC_LATEST": logic.RC_LATEST,
        "KI_SETTLE": logic.KI_SETTLE, "SETTLE_MAX": logic.SETTLE_MAX, "LOCK_COUNT": logic.LOCK_COUNT,
        "OUT_COUNT": logic.OUT_COUNT, "RAIL_LOCK": logic.RAIL_LOCK, "RAIL_ACQ": logic.RAIL_ACQ,
        "C_TIMEOUT": logic.C_TIMEOUT, "BAND_STEPS": logic.BAND_STEPS, "PASSES": logic.PASSES,
        "SILENT": logic.SILENT, "ACC_W": logic.ACC_W,
    }
    absent = sorted(set(expected) - set(rtl))
    assert not absent, f"localparams not found in ctrl.sv: {absent}"
    differ = {name: (rtl[name], value) for name, value in expected.items() if rtl[name] != value}
    assert not differ, f"ctrl.sv and model/logic.py disagree: {differ}"


def test_model_gears_and_tables_match_the_rtl():
    text = RTL.read_text()
    assert rtl_gears(text, "kp_half") == tuple(k // 2 for k in logic.KP2)
    assert rtl_gears(text, "ki_gear") == logic.KI2
    assert rtl_ki_lock(text) == logic.KI_LOCK
    rtl = rtl_trim_table(text)
    assert rtl == {d: logic.trim_of_difference(d) for d in rtl}


# ------------------------------------------------------------------------------------------------
# PLL exit: the mean of the last 128 targets
# ------------------------------------------------------------------------------------------------
def pll_in_last_gear(word):
    sequencer = logic.Sequencer(32, 10e-9, 1.2e-9, 2.3e-9)
    sequencer.state = "PLL"
    sequencer.gear = 2
    sequencer.word = word
    sequencer.band_checked = True
    return sequencer


def early_edges(early):
    """One DIV edge a cycle: before MID reads early, after it late."""
    return [1.0e-9] if early else [1.5e-9]


def test_pll_hands_over_the_mean_of_its_targets():
    word = 30 << logic.FRAC_W
    sequencer = pll_in_last_gear(word)
    # a run of 9 equal signs, then blocks that each hold a change, in a pattern that leaves F off
    # the mean: 5 early and 3 late decisions a block
    signs = [True] * 9 + ([True] * 5 + [False] * 3) * 40
    words, targets, seen = [], [], []
    for early in signs:
        sequencer.step(logic.Observation(early_edges(early), 0))
        if sequencer.state != "PLL":
            break
        seen.append(sequencer.early)
    handed = sequencer.handover_word
    assert sequencer.state == "HANDOVER" and handed is not None

    # replay: F steps by KI2 against the sign, each target is F -/+ KP2 / 2 before the step
    f = word
    for early in seen:
        targets.append(f - logic.KP2[2] // 2 if early else f + logic.KP2[2] // 2)
        words.append(f)
        f = f - logic.KI2[2] if early else f + logic.KI2[2]
    expected = sum(targets[-128:]) // 128
    assert handed == expected
    # the pattern drifts F by 2 KI2 a block, so F alone would hand over a different word
    assert abs(words[-1] - expected) > 4 * logic.KI2[2]


def test_a_block_without_a_change_restarts_the_sum():
    word = 30 << logic.FRAC_W
    sequencer = pll_in_last_gear(word)
    pattern = [True, False] * 4
    signs = pattern * 10 + [True] * 16 + pattern * 20
    for count, early in enumerate(signs):
        sequencer.step(logic.Observation(early_edges(early), 0))
        if sequencer.state == "HANDOVER":
            break
    # The sign reaches the sequencer one cycle late, so the block of decisions 88 to 95 holds no
    # change; the 16 blocks counted start at decision 96, and the exit comes one decision later.
    assert count == 96 + 128
