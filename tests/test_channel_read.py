import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import channel_read as cr  # noqa: E402

VDDD = 1.2
BASELINE = 0.4
DT = 2e-9


class Record:
    """Synthetic channel waveforms with known answers."""

    def __init__(self, length):
        self.time = np.arange(0.0, length, DT)
        n = len(self.time)
        self.step = np.zeros(n)
        self.shout = np.full(n, BASELINE)
        self.out = np.full(n, BASELINE)
        self.trk_n = np.zeros(n)
        self.rd = np.zeros(n)
        self.valid = np.zeros(n)
        self.trig_out = np.zeros(n)
        self.pileup = np.zeros(n)
        self.vddd = np.full(n, VDDD)
        self.level = 0.0

    def between(self, start, stop):
        return (self.time >= start) & (self.time < stop)

    def pulse(self, when, electrons, peak=None, held=None, write_delay=0.12e-6, read=True, trigger=True,
              discard=False, read_time=1.0e-6):
        rise = (self.time >= when) & (self.time < when + 20e-9)
        self.step[rise] = self.level + electrons * cr.VOLTS_PER_ELECTRON * (self.time[rise] - when) / 20e-9
        self.level += electrons * cr.VOLTS_PER_ELECTRON
        self.step[self.time >= when + 20e-9] = self.level
        peak = BASELINE + 120e-6 * electrons if peak is None else peak
        bump = np.exp(-0.5 * ((self.time - when - 0.5e-6) / 0.15e-6) ** 2)
        self.shout = np.maximum(self.shout, BASELINE + (peak - BASELINE) * bump)
        self.trk_n[self.between(when + write_delay, when + 2.2e-6)] = VDDD
        if trigger:
            self.trig_out[self.between(when + 0.1e-6, when + 0.15e-6)] = VDDD
        if discard:
            self.pileup[self.between(when + 0.1e-6, when + 0.15e-6)] = VDDD
        if read:
            start = when + 0.85e-6
            self.rd[self.between(start, start + read_time)] = VDDD
            self.valid[self.between(start + 0.4e-6, start + read_time)] = VDDD
            self.out[self.between(start, start + read_time)] = peak if held is None else held
        return self

    def write(self, path, columns):
        names = ["time"] + list(columns)
        data = np.column_stack([self.time] + [getattr(self, name) for name in columns])
        with open(path, "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, data, fmt="%.9e")
        return str(path)


def groups_of(record, tmp_path, columns=cr.READ_COLUMNS):
    return cr.read_groups(cr.read_waveforms(record.write(tmp_path / "w.txt", columns), columns))


def pileup_groups(record, tmp_path):
    return groups_of(record, tmp_path, cr.PILEUP_COLUMNS)


def channel_record(slope=120e-6, late_error=0.0, delays=(0.12e-6,) * 5, long_read=1.0e-6, late_step=18e-6):
    record = Record(24e-6)
    for number, (when, electrons) in enumerate([(2e-6, 2000), (6e-6, 5000), (10e-6, 9000)]):
        record.pulse(when, electrons, peak=BASELINE + slope * electrons, write_delay=delays[number])
    record.pulse(14e-6, 5000, write_delay=delays[3], read_time=long_read)
    record.pulse(late_step, 500, held=BASELINE + 120e-6 * 500 + late_error, write_delay=delays[4])
    return record


def test_gain_known_slope(tmp_path):
    figures = cr.channel_figures(groups_of(channel_record(), tmp_path))
    assert figures["gain_uv_per_e"] == pytest.approx(120.0, rel=1e-3)


def test_gain_doubled_slope(tmp_path):
    figures = cr.channel_figures(groups_of(channel_record(slope=240e-6), tmp_path))
    assert figures["gain_uv_per_e"] == pytest.approx(240.0, rel=1e-3)


@pytest.mark.parametrize("error", [3e-3, -3e-3])
def test_error_after_long_read_either_sign(tmp_path, error):
    figures = cr.channel_figures(groups_of(channel_record(late_error=error), tmp_path))
    assert figures["held_error_after_long_read_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("long_read, late_step", [(3.2e-6, 18.4e-6), (1.6e-6, 17.0e-6)])
def test_long_read_and_the_step_after_it(tmp_path, long_read, late_step):
    figures = cr.channel_figures(groups_of(channel_record(long_read=long_read, late_step=late_step), tmp_path))
    # The read starts 0.85 us after the step, which the record places on its half-way point less 10 ns.
    assert figures["long_read_us"] == pytest.approx(long_read * 1e6, abs=0.005)
    expected = late_step - (14e-6 + 0.85e-6 + long_read)
    assert figures["step_after_long_read_us"] == pytest.approx(expected * 1e6 + 0.01, abs=0.005)


@pytest.mark.parametrize("delays", [(0.10e-6, 0.16e-6, 0.10e-6, 0.10e-6, 0.10e-6),
                                    (0.10e-6, 0.10e-6, 0.10e-6, 0.10e-6, 0.16e-6)])
def test_write_delay_worst_in_both_orders(tmp_path, delays):
    figures = cr.channel_figures(groups_of(channel_record(delays=delays), tmp_path))
    # The step's half-way point lies 10 ns after its start.
    assert figures["write_delay_us"] == pytest.approx(0.15, abs=0.003)


def test_missing_read_fails(tmp_path):
    record = Record(22e-6)
    for when, electrons in [(2e-6, 2000), (6e-6, 5000), (10e-6, 9000), (14e-6, 5000)]:
        record.pulse(when, electrons)
    record.pulse(18e-6, 500, read=False)
    with pytest.raises(cr.MeasurementError):
        cr.channel_figures(groups_of(record, tmp_path))


def test_linearity_known_bow(tmp_path):
    # Held values 0, d, 0 above a straight line leave residuals of -d/3, 2d/3 and -d/3.
    record = Record(10e-6)
    bow = 6e-3
    for number, (when, electrons) in enumerate([(1e-6, 1000), (4e-6, 5000), (7e-6, 9000)]):
        held = BASELINE + 120e-6 * electrons + (bow if number == 1 else 0.0)
        record.pulse(when, electrons, held=held)
    figures = cr.linearity_figures(groups_of(record, tmp_path))
    assert figures["linearity_pct"] == pytest.approx(2 / 3 * bow / 1.2 * 100, rel=1e-3)
    assert figures["reads"] == 3


def test_linearity_sign_of_bow(tmp_path):
    record = Record(10e-6)
    for number, (when, electrons) in enumerate([(1e-6, 1000), (4e-6, 5000), (7e-6, 9000)]):
        held = BASELINE + 120e-6 * electrons - (6e-3 if number == 1 else 0.0)
        record.pulse(when, electrons, held=held)
    assert cr.linearity_figures(groups_of(record, tmp_path))["linearity_pct"] == pytest.approx(1 / 3, rel=1e-3)


def pileup_record(far_errors=(0.0, 0.0), close_read=False, small_trigger=True):
    record = Record(24e-6)
    record.pulse(1e-6, 5000, read=close_read).pulse(1.3e-6, 5000, read=False, discard=True)
    record.pulse(5e-6, 5000, held=BASELINE + 0.6 + far_errors[0])
    record.pulse(7.5e-6, 5000, held=BASELINE + 0.6 + far_errors[1])
    record.pulse(11e-6, 10000, read=False).pulse(11.3e-6, 10000, read=False, discard=True)
    record.pulse(15e-6, 500, read=False).pulse(15.12e-6, 500, read=False)
    record.pulse(19e-6, 500, read=False, trigger=small_trigger).pulse(19.6e-6, 500, read=False,
                                                                    trigger=small_trigger)
    return record


@pytest.mark.parametrize("errors", [(2e-3, -5e-3), (-5e-3, 2e-3)])
def test_pileup_far_worst_in_both_orders(tmp_path, errors):
    figures = cr.pileup_figures(pileup_groups(pileup_record(far_errors=errors), tmp_path))
    assert figures["held_error_far_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["reads_close"] == 0
    assert figures["reads_close_full_scale"] == 0
    assert figures["reads_close_small"] == 0


def test_pileup_counts_a_close_read(tmp_path):
    figures = cr.pileup_figures(pileup_groups(pileup_record(close_read=True), tmp_path))
    assert figures["reads_close"] == 1


def test_pileup_pair_that_never_triggers_fails(tmp_path):
    figures = cr.pileup_figures(pileup_groups(pileup_record(small_trigger=False), tmp_path))
    assert figures["reads_close_small"] is None
    assert figures["reads_close"] == 0


def test_pileup_pair_seen_by_one_trigger_alone_fails(tmp_path):
    record = pileup_record()
    # The 10000 e pair keeps its first TRIG_OUT edge but loses the second one and its PILEUP pulse.
    record.pileup[record.between(11e-6, 12e-6)] = 0.0
    record.trig_out[record.between(11.3e-6, 12e-6)] = 0.0
    figures = cr.pileup_figures(pileup_groups(record, tmp_path))
    assert figures["reads_close_full_scale"] is None
    assert figures["reads_close_small"] == 0


def test_pileup_without_pileup_trace_fails(tmp_path):
    with pytest.raises(cr.MeasurementError):
        cr.pileup_figures(groups_of(pileup_record(), tmp_path))


def test_command_line_prints_failed_for_unseen_pair(tmp_path):
    path = pileup_record(small_trigger=False).write(tmp_path / "p.txt", cr.PILEUP_COLUMNS)
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "channel_read.py")
    result = subprocess.run([sys.executable, script, "pileup", path], capture_output=True, text=True)
    assert result.returncode == 0
    assert "reads_close_small = failed" in result.stdout
    assert "reads_close = 0" in result.stdout


def staircase(first_firing, latch_after=None):
    record = Record(12e-6)
    for number, electrons in enumerate(range(100, 1250, 50)):
        when = 0.2e-6 + number * 0.5e-6
        record.pulse(when, electrons, read=False)
        if electrons < first_firing or (latch_after is not None and electrons > latch_after):
            record.trig_out[record.between(when + 0.1e-6, when + 0.15e-6)] = 0.0
    return record


def trigger(record, tmp_path):
    path = record.write(tmp_path / "t.txt", cr.TRIGGER_COLUMNS)
    return cr.trigger_figures(cr.read_waveforms(path, cr.TRIGGER_COLUMNS))


def test_trigger_threshold_known(tmp_path):
    figures = trigger(staircase(400), tmp_path)
    assert figures["threshold_e"] == pytest.approx(400, abs=0.5)
    assert figures["missed_triggers"] == 0


def test_trigger_latched_discriminator_counts_misses(tmp_path):
    figures = trigger(staircase(400, latch_after=600), tmp_path)
    assert figures["threshold_e"] == pytest.approx(400, abs=0.5)
    assert figures["missed_triggers"] == len(range(650, 1250, 50))


def test_power_known(tmp_path):
    time = np.linspace(0.0, 10e-6, 101)
    path = tmp_path / "p.txt"
    data = np.column_stack([time, np.full(101, 3.3), np.full(101, -1e-3), np.full(101, 1.2), np.full(101, -0.5e-3)])
    with open(path, "w") as handle:
        handle.write("time vdd supply_current vddd logic_current\n")
        np.savetxt(handle, data)
    figures = cr.power_figures(cr.read_waveforms(str(path), cr.POWER_COLUMNS))
    assert figures["power_mw"] == pytest.approx(3.3 + 0.6, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cr.MeasurementError):
        cr.read_waveforms(str(tmp_path / "absent.txt"), cr.READ_COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time step\n0.0 1.0\n1e-9 nonsense\n")
    with pytest.raises(cr.MeasurementError):
        cr.read_waveforms(str(path), ("step",))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time step\n0.0 1.0\n1e-9 1.0\n")
    with pytest.raises(cr.MeasurementError):
        cr.read_waveforms(str(path), cr.TRIGGER_COLUMNS)


def test_command_line_fails_without_file(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "channel_read.py")
    result = subprocess.run([sys.executable, script, "channel", str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
