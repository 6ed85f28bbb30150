import re

import pytest

from aralia.pattern import (COLUMNS, PATTERNS, RESOLVED, ROWS, PatternError, Timing, bench, figures, main, readback,
                            report, schedule, stimulus, stop_time, word)

VDD = 1.8


# PATTERNS
def test_checkerboards_alternate_both_ways():
    for row in range(ROWS):
        bits = word("checkerboard", row)
        assert all(bits[c] != bits[c + 1] for c in range(COLUMNS - 1))
        assert word("checkerboard", row + 1)[0] != bits[0]
        assert word("inverse_checkerboard", row) == tuple(1 - b for b in bits)


def test_address_words_are_all_different():
    words = {word("address", row) for row in range(ROWS)}
    assert len(words) == ROWS
    assert word("address", 5)[:3] == (1, 0, 1)


def test_any_two_words_differ_in_some_pattern():
    # Two shorted word lines write both words at once, which the read-back sees only where their data differ
    for first in range(ROWS):
        for second in range(first + 1, ROWS):
            assert any(word(p, first) != word(p, second) for p in PATTERNS), (first, second)


def test_neighbouring_bits_differ_in_some_pattern():
    for column in range(COLUMNS - 1):
        assert any(word(p, row)[column] != word(p, row)[column + 1] for p in PATTERNS for row in range(ROWS))


def test_unknown_pattern_fails():
    with pytest.raises(PatternError, match="unknown pattern 'march'"):
        word("march", 0)


def test_every_word_written_before_it_is_read():
    ops = schedule()
    assert len(ops) == len(PATTERNS) * 2 * ROWS
    for pattern in PATTERNS:
        kinds = [op.kind for op in ops if op.pattern == pattern]
        assert kinds == ["write"] * ROWS + ["read"] * ROWS


# TIMING
@pytest.mark.parametrize("change, message", [
    ({"precharge": 1.2}, "precharge must end"),
    ({"sense_at": 1.2}, "latch must fire after"),
    ({"sample_at": 4.0}, "latch must fire after"),
    ({"word": 1.7}, "write enable must cover"),
    ({"write": 2.8}, "write enable must fall within its cycle"),
    ({"sense": 2.06}, "sense enable must fall within its cycle"),
    ({"sense_at": 1.93}, "sense_at = 1.93 ns is off the 0.05 ns output grid"),
    ({"write_at": 1.23}, "write_at = 1.23 ns is off"),
    ({"word_at": 1.32, "word": 1.46}, "word_at = 1.32 ns is off"),
    ({"period": 4.01}, "period = 4.01 ns is off"),
    ({"edge": 0.07}, "edge = 0.07 ns is off"),
    ({"word": 1.47}, "the word line's end = 2.77 ns is off"),
])
def test_overlapping_phases_fail(change, message):
    with pytest.raises(PatternError, match=message):
        Timing(**change)


def test_sense_enable_falling_at_the_cycle_end_passes():
    t = Timing(sense=2.05)
    assert t.sense_at + t.sense + t.edge == pytest.approx(t.period)


def edges(text: str, source: str) -> list[tuple[int, float]]:
    """The (time in ps, level) points of one PWL source."""
    body = re.search(rf"^{source} \S+ 0 PWL\((.*?)\)", text, re.MULTILINE | re.DOTALL).group(1)
    fields = body.replace("+", " ").split()
    return [(int(t[:-1]), VDD if v == "{vdd}" else 0.0) for t, v in zip(fields[::2], fields[1::2])]


def high_at(points: list[tuple[int, float]], ps: int) -> bool:
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= ps <= t1:
            return (v0 if t1 == t0 else v0 + (v1 - v0) * (ps - t0) / (t1 - t0)) > VDD / 2
    raise AssertionError(f"{ps} ps lies outside the source")


def test_word_lines_rise_only_in_their_own_cycles():
    t = Timing()
    text = stimulus(ROWS, COLUMNS, t)
    ops = schedule()
    middle = round((t.word_at + t.word / 2) * 1000)
    for row in range(ROWS):
        points = edges(text, f"Vword{row}")
        for op in ops:
            at = round((t.start + op.index * t.period) * 1000) + middle
            assert high_at(points, at) == (op.row == row), (row, op)


def test_data_and_enables_follow_the_schedule():
    t = Timing()
    text = stimulus(ROWS, COLUMNS, t)
    write = edges(text, "Vwe")
    sense = edges(text, "Vsae")
    data = [edges(text, f"Vdata{c}") for c in range(COLUMNS)]
    for op in schedule():
        begin = round((t.start + op.index * t.period) * 1000)
        assert high_at(write, begin + round((t.word_at + t.word / 2) * 1000)) == (op.kind == "write")
        assert high_at(sense, begin + round(t.sample_at * 1000)) == (op.kind == "read")
        if op.kind == "write":
            assert [high_at(d, begin + round(t.word_at * 1000)) for d in data] == [bool(b) for b in op.bits]


def test_bench_names_every_periphery_part(kit):
    text = bench(kit)
    for part in ("sram_precharge", "sram_write_driver", "sram_sense", "sram_word_driver"):
        assert re.search(rf"^\.subckt {part} ", text, re.MULTILINE)
    assert len(re.findall(r"^Xsense\d ", text, re.MULTILINE)) == COLUMNS
    assert len(re.findall(r"^Xword\d ", text, re.MULTILINE)) == ROWS
    assert f".csparam pattern_stop = {stop_time(schedule(), Timing()) * 1e-9:.6g}" in text
    assert "sky130_fd_pr__nfet_01v8" in text and "sky130_fd_pr__pfet_01v8" in text


# READ-BACK
def write_readback(path, latch=None, split=None, drop=(), stop=None, controls=None):
    """A read-back file on the bench's grid in which every read is right by a full swing, then changed.

    `controls` maps (column name, time index) to a level that replaces the schedule's enables, word selects or data.
    """
    t = Timing()
    latch, split, controls = latch or {}, split or {}, controls or {}
    step = t.step
    values = {}
    for op in schedule():
        begin = t.start + op.index * t.period
        for k in range(round((begin + t.word_at) / step) + 1, round((begin + t.word_at + t.word) / step) + 1):
            values[f"word_select{op.row}", k] = VDD
        if op.kind == "write":
            for k in range(round((begin + t.write_at) / step) + 1, round((begin + t.write_at + t.write) / step) + 1):
                values["write_enable", k] = VDD
            for k in range(round((begin + t.data_at) / step) + 1, round((begin + t.period) / step) + 1):
                for c in range(COLUMNS):
                    values[f"write_data{c}", k] = VDD * op.bits[c]
            continue
        for k in range(round((begin + t.sense_at) / step) + 1, round((begin + t.sense_at + t.sense) / step) + 1):
            values["sense_enable", k] = VDD
        for c in range(COLUMNS):
            sign = 1 if op.bits[c] else -1
            values[f"latch{c}", round((begin + t.sample_at) / step)] = latch.get((op.index, c), sign * VDD)
            values[f"split{c}", round((begin + t.sense_at) / step)] = split.get((op.index, c), sign * 0.3)
    values.update(controls)
    names = [f"latch{c}" for c in range(COLUMNS)] + [f"split{c}" for c in range(COLUMNS)]
    names += ["sense_enable"] + [f"word_select{r}" for r in range(ROWS)]
    names += ["write_enable"] + [f"write_data{c}" for c in range(COLUMNS)]
    names = [n for n in names if n not in drop]
    end = round((stop or stop_time(schedule(), t)) / step)
    lines = ["time " + " ".join(names)]
    for k in range(end + 1):
        lines.append(f"{k * step * 1e-9:.10e} " + " ".join(f"{values.get((n, k), 0.0):.6e}" for n in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def index_at(op_index: int, ns: float) -> int:
    t = Timing()
    return round((t.start + op_index * t.period + ns) / t.step)


def readback_of(path):
    return readback(path, VDD)


def reads_of(pattern: str) -> list[int]:
    return [op.index for op in schedule() if op.kind == "read" and op.pattern == pattern]


def test_clean_read_back_has_no_errors(tmp_path):
    found = figures(readback_of(write_readback(tmp_path / "p.txt")), VDD)
    assert found["errors"] == 0 and found["unresolved"] == 0
    assert found["reads"] == ROWS * COLUMNS * len(PATTERNS)
    assert found["bitline_split_mv"] == pytest.approx(300)


def test_latch_just_above_the_threshold_reads(tmp_path):
    first = reads_of("ones")[0]
    path = write_readback(tmp_path / "p.txt", latch={(first, 2): RESOLVED * VDD + 0.002})
    assert figures(readback_of(path), VDD)["errors"] == 0


def test_latch_just_below_the_threshold_is_wrong_not_skipped(tmp_path):
    first = reads_of("ones")[0]
    path = write_readback(tmp_path / "p.txt", latch={(first, 2): RESOLVED * VDD - 0.002})
    reads = readback_of(path)
    found = figures(reads, VDD)
    assert found["errors"] == 1 and found["unresolved"] == 1 and found["errors_ones"] == 1
    assert report(reads, VDD) == ["wrong bit: ones word 0 bit 2 wrote 1 read unresolved (latch 0.898 V)"]


def test_errors_on_the_first_and_the_last_word(tmp_path):
    first, last = reads_of("checkerboard")[0], reads_of("address")[-1]
    ops = schedule()
    flip = {(first, 0): -VDD if ops[first].bits[0] else VDD, (last, 7): -VDD if ops[last].bits[7] else VDD}
    reads = readback_of(write_readback(tmp_path / "p.txt", latch=flip))
    found = figures(reads, VDD)
    assert found["errors"] == 2
    assert found["errors_checkerboard"] == 1 and found["errors_address"] == 1
    lines = report(reads, VDD)
    assert lines[0].startswith("wrong bit: checkerboard word 0 bit 0 wrote 0 read 1")
    assert lines[1].startswith("wrong bit: address word 7 bit 7 wrote 0 read 1")


@pytest.mark.parametrize("order", ["first_least", "last_least"])
def test_bitline_split_is_the_least_either_way_round(tmp_path, order):
    reads = reads_of("zeros")
    small, large = (reads[0], reads[-1]) if order == "first_least" else (reads[-1], reads[0])
    path = write_readback(tmp_path / "p.txt", split={(small, 4): -0.120, (large, 4): -0.250})
    assert figures(readback_of(path), VDD)["bitline_split_mv"] == pytest.approx(120)


def test_split_against_the_written_bit_gives_a_negative_figure(tmp_path):
    read = reads_of("ones")[3]
    path = write_readback(tmp_path / "p.txt", split={(read, 1): -0.05})
    assert figures(readback_of(path), VDD)["bitline_split_mv"] == pytest.approx(-50)


def test_late_sense_enable_fails(tmp_path):
    # A deck built from another schedule, here one whose latch fires after the read-back's split sample
    read = reads_of("checkerboard")[0]
    t = Timing()
    late = {("sense_enable", k): 0.0 for k in range(index_at(read, t.sense_at), index_at(read, t.sample_at) + 1)}
    with pytest.raises(PatternError, match=r"in cycle 8, a read of word 0, the sense enable reads low at 1.95 ns into the "
                                           r"cycle, where the schedule has it high$"):
        readback_of(write_readback(tmp_path / "p.txt", controls=late))


def test_sense_enable_high_at_the_split_sample_fails(tmp_path):
    read = reads_of("zeros")[-1]
    early = {("sense_enable", index_at(read, Timing().sense_at)): VDD}
    with pytest.raises(PatternError, match=r"sense enable reads high at 1.9 ns into the cycle"):
        readback_of(write_readback(tmp_path / "p.txt", controls=early))


def test_two_words_selected_fails(tmp_path):
    t = Timing()
    write = next(op for op in schedule() if op.kind == "write" and op.pattern == "address" and op.row == 6)
    both = {("word_select7", index_at(write.index, t.word_at + t.word / 2)): VDD}
    with pytest.raises(PatternError, match=r"a write of word 6, the deck selects words \[6, 7\]"):
        readback_of(write_readback(tmp_path / "p.txt", controls=both))


def test_write_enable_high_in_a_read_cycle_fails(tmp_path):
    # A stale include that still writes during a read rewrites the word and hides a fault in the cell
    read = reads_of("checkerboard")[0]
    t = Timing()
    stale = {("write_enable", k): VDD for k in range(index_at(read, t.write_at) + 1, index_at(read, t.write_at + t.write) + 1)}
    with pytest.raises(PatternError, match=r"in cycle 8, a read of word 0, the write enable reads high at 1.25 ns"):
        readback_of(write_readback(tmp_path / "p.txt", controls=stale))


@pytest.mark.parametrize("last, passes", [(0, True), (-1, False)])
def test_write_enable_must_hold_to_the_word_line_end(tmp_path, last, passes):
    write = next(op for op in schedule() if op.kind == "write" and op.pattern == "ones" and op.row == 4)
    t = Timing()
    end = index_at(write.index, t.word_at + t.word) + last
    short = {("write_enable", k): 0.0 for k in range(end + 1, index_at(write.index, t.period))}
    path = write_readback(tmp_path / "p.txt", controls=short)
    if passes:
        assert figures(readback_of(path), VDD)["errors"] == 0
    else:
        with pytest.raises(PatternError, match=rf"in cycle {write.index}, a write of word 4, the write enable reads "
                                               r"low at 2.8 ns into the cycle, where the schedule has it high"):
            readback_of(path)


def test_write_enable_high_before_its_rise_fails(tmp_path):
    write = next(op for op in schedule() if op.kind == "write" and op.pattern == "zeros" and op.row == 0)
    early = {("write_enable", index_at(write.index, Timing().write_at)): VDD}
    with pytest.raises(PatternError, match=r"a write of word 0, the write enable reads high at 1.2 ns"):
        readback_of(write_readback(tmp_path / "p.txt", controls=early))


@pytest.mark.parametrize("moment", ["whole_cycle", "word_line_end"])
def test_write_data_off_the_schedule_fails(tmp_path, moment):
    write = next(op for op in schedule() if op.kind == "write" and op.pattern == "address" and op.row == 5)
    t = Timing()
    first = index_at(write.index, t.data_at) + 1 if moment == "whole_cycle" else index_at(write.index, t.word_at + t.word)
    flipped = {("write_data1", k): VDD * (1 - write.bits[1]) for k in range(first, index_at(write.index, t.period) + 1)}
    when = t.word_at if moment == "whole_cycle" else t.word_at + t.word
    with pytest.raises(PatternError, match=rf"in cycle {write.index}, a write of word 5, the write data read "
                                           rf"\(1, 1, 1, 0, 0, 0, 0, 0\) at {when:g} ns into the cycle, where the "
                                           r"schedule writes \(1, 0, 1, 0, 0, 0, 0, 0\)"):
        readback_of(write_readback(tmp_path / "p.txt", controls=flipped))


# A pulse in the middle of the word-line window, which the samples at its start and end would miss
MIDDLE = range(round(1.35 / 0.05), round(2.75 / 0.05) + 1)


def test_write_enable_pulse_inside_a_read_fails(tmp_path):
    read = reads_of("checkerboard")[0]
    pulse = {("write_enable", index_at(read, 0) + k): VDD for k in MIDDLE}
    with pytest.raises(PatternError, match=r"in cycle 8, a read of word 0, the write enable reads high at 1.35 ns"):
        readback_of(write_readback(tmp_path / "p.txt", controls=pulse))


def test_write_enable_low_inside_a_write_fails(tmp_path):
    write = next(op for op in schedule() if op.kind == "write" and op.pattern == "ones" and op.row == 2)
    gap = {("write_enable", index_at(write.index, 0) + k): 0.0 for k in range(round(2.0 / 0.05), round(2.1 / 0.05))}
    with pytest.raises(PatternError, match=r"a write of word 2, the write enable reads low at 2 ns"):
        readback_of(write_readback(tmp_path / "p.txt", controls=gap))


def test_write_data_flipped_inside_the_word_line_fails(tmp_path):
    write = next(op for op in schedule() if op.kind == "write" and op.pattern == "checkerboard" and op.row == 0)
    flipped = {("write_data1", index_at(write.index, 0) + k): VDD * (1 - write.bits[1]) for k in MIDDLE}
    with pytest.raises(PatternError, match=r"a write of word 0, the write data read \(0, 0, 0, 1, 0, 1, 0, 1\) at "
                                           r"1.35 ns into the cycle"):
        readback_of(write_readback(tmp_path / "p.txt", controls=flipped))


def test_sense_enable_pulse_before_the_split_sample_fails(tmp_path):
    read = reads_of("zeros")[3]
    early = {("sense_enable", index_at(read, 0) + k): VDD for k in range(round(1.5 / 0.05), round(1.7 / 0.05))}
    with pytest.raises(PatternError, match=r"a read of word 3, the sense enable reads high at 1.5 ns"):
        readback_of(write_readback(tmp_path / "p.txt", controls=early))


def test_sense_enable_pulse_in_a_write_fails(tmp_path):
    write = next(op for op in schedule() if op.kind == "write" and op.pattern == "address" and op.row == 7)
    pulse = {("sense_enable", index_at(write.index, 0) + k): VDD for k in MIDDLE}
    with pytest.raises(PatternError, match=r"a write of word 7, the sense enable reads high at 1.35 ns"):
        readback_of(write_readback(tmp_path / "p.txt", controls=pulse))


@pytest.mark.parametrize("row", [0, 5])
def test_second_word_selected_inside_the_window_fails(tmp_path, row):
    read = reads_of("inverse_checkerboard")[row]
    other = 7 - row
    pulse = {(f"word_select{other}", index_at(read, 0) + k): VDD for k in MIDDLE}
    with pytest.raises(PatternError, match=rf"a read of word {row}, the deck selects words \[{min(row, other)}, "
                                           rf"{max(row, other)}\] at 1.35 ns into the cycle"):
        readback_of(write_readback(tmp_path / "p.txt", controls=pulse))


def test_word_line_low_inside_its_window_fails(tmp_path):
    read = reads_of("address")[4]
    gap = {("word_select4", index_at(read, 0) + k): 0.0 for k in range(round(2.2 / 0.05), round(2.3 / 0.05))}
    with pytest.raises(PatternError, match=r"a read of word 4, the deck selects words \[\] at 2.2 ns"):
        readback_of(write_readback(tmp_path / "p.txt", controls=gap))


def test_word_selected_in_the_precharge_fails(tmp_path):
    read = reads_of("ones")[1]
    early = {("word_select1", index_at(read, 0.6)): VDD}
    with pytest.raises(PatternError, match=r"a read of word 1, the deck selects words \[1\] at 0.6 ns into the cycle, "
                                           r"where the schedule selects \[\]"):
        readback_of(write_readback(tmp_path / "p.txt", controls=early))


def test_missing_read_back_fails(tmp_path):
    with pytest.raises(PatternError, match="cannot be read"):
        readback_of(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write_readback(tmp_path / "p.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines))
    with pytest.raises(PatternError, match="line 41: .* is not 35 numbers"):
        readback_of(path)


@pytest.mark.parametrize("column", ["latch3", "split0", "sense_enable", "word_select7", "write_enable", "write_data0",
                                    "write_data7"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(PatternError, match=f"no column {column}"):
        readback_of(write_readback(tmp_path / "p.txt", drop=(column,)))


def test_run_that_stopped_early_fails(tmp_path):
    path = write_readback(tmp_path / "p.txt", stop=200.0)
    with pytest.raises(PatternError, match="no point at 2.*ns; the run may have stopped early"):
        readback_of(path)


def test_file_without_vector_names_fails(tmp_path):
    path = write_readback(tmp_path / "p.txt")
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(PatternError, match="vector names expected"):
        readback_of(path)


# COMMAND
def test_decode_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_readback(tmp_path / "pattern.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["decode"]) == 0
    out = capsys.readouterr().out
    assert "errors = 0\n" in out and "bitline_split_mv = 300\n" in out


def test_decode_without_its_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["decode"]) == 2
    assert "pattern.txt: cannot be read" in capsys.readouterr().err


def test_bench_command_writes_the_include(tmp_path):
    out = tmp_path / "spice" / "pattern.cir"
    assert main(["bench", str(out)]) == 0
    assert out.read_text().startswith("* Generated by python -m aralia.pattern bench")


def test_unknown_command_fails(capsys):
    assert main(["encode"]) == 2
    assert "usage" in capsys.readouterr().err


def test_short_row_fails(tmp_path):
    path = write_readback(tmp_path / "p.txt")
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(PatternError, match="line 8: 34 columns where 35 are expected"):
        readback_of(path)


def test_header_alone_fails(tmp_path):
    path = write_readback(tmp_path / "p.txt")
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(PatternError, match="no read-back data"):
        readback_of(path)
