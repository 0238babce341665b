import numpy as np
import pytest

from meas import dcrun, wrdata


def test_mean_error_of_known_codes():
    # codes 6 and 5 alternate: mean level (5/7 + 3/7)/2 = 4/7 V
    stream = [0, 0] + [6, 5] * 32
    assert dcrun.mean_error_pct(stream, 0.8) == pytest.approx(100 * (4 / 7 - 0.8) / 2)
    assert dcrun.mean_error_pct(stream, 4 / 7) == pytest.approx(0, abs=1e-12)


def test_mean_error_sign_follows_the_output():
    assert dcrun.mean_error_pct([7] * 64, 0.8) > 0
    assert dcrun.mean_error_pct([0] * 64, -0.8) < 0


def test_mean_error_takes_only_the_last_cycles():
    assert dcrun.mean_error_pct([0] * 10 + [7] * 64, 1.0) == pytest.approx(0, abs=1e-12)


def test_too_few_codes_fail():
    with pytest.raises(ValueError):
        dcrun.mean_error_pct([4] * 10, 0.0)


def table(**vectors):
    return {"time": np.array([0.0, 1.0, 2.0, 3.0])} | {name: np.array(value, dtype=float) for name, value in vectors.items()}


def test_headroom_finds_the_nearer_rail_in_either_order():
    low_first = table(vdd=[1.6] * 4, o1p=[0.8, 0.3, 0.8, 0.8], o1n=[0.8, 0.8, 1.2, 0.8])
    high_first = table(vdd=[1.6] * 4, o1p=[0.8, 1.2, 0.8, 0.8], o1n=[0.8, 0.8, 0.3, 0.8])
    assert dcrun.headroom(low_first, ("o1p", "o1n")) == pytest.approx(0.3)
    assert dcrun.headroom(high_first, ("o1p", "o1n")) == pytest.approx(0.3)
    near_top = table(vdd=[1.6] * 4, o1p=[0.8, 1.45, 0.8, 0.8], o1n=[0.8, 0.5, 0.8, 0.8])
    assert dcrun.headroom(near_top, ("o1p", "o1n")) == pytest.approx(0.15)


def test_headroom_ignores_time_before_start():
    early = table(vdd=[1.6] * 4, o1p=[0.05, 0.8, 0.8, 0.8], o1n=[0.8] * 4)
    assert dcrun.headroom(early, ("o1p", "o1n"), start=1.0) == pytest.approx(0.8)


def test_headroom_of_a_missing_vector_fails():
    with pytest.raises(wrdata.BadTable):
        dcrun.headroom(table(vdd=[1.6] * 4), ("o1p",))


def test_mean_current_over_whole_cycles():
    time = np.linspace(0, 4e-6, 4001)
    current = 300e-6 + 100e-6 * np.sin(2 * np.pi * time / 1e-6)
    wave = {"time": time, "idd": current}
    assert dcrun.mean_current(wave, 1e-6, 3e-6) == pytest.approx(300e-6, rel=1e-4)
    assert dcrun.mean_current(wave, 1e-6, 1.25e-6) == pytest.approx(300e-6 + 400e-6 / (2 * np.pi), rel=1e-3)


def test_mean_current_outside_the_run_fails():
    wave = {"time": np.array([0.0, 1.0]), "idd": np.array([1.0, 1.0])}
    with pytest.raises(wrdata.BadTable):
        dcrun.mean_current(wave, 0.5, 2.0)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(dcrun.BadLog):
        dcrun.main(["--input", "0.8", "--dir", str(tmp_path)])
    (tmp_path / "dc.log").write_text(PROGRESS)
    with pytest.raises(wrdata.BadTable):
        dcrun.main(["--input", "0.8", "--dir", str(tmp_path)])


PROGRESS = "progress: 32 conversions, 70 us simulated\n"


def message(xspice, cosim):
    return f"Instance: adut   Message: XSPICE time is behind vtime:\nXSPICE {xspice!r}\nCosim  {cosim!r}\n"


def test_behind_vtime_counts_and_takes_the_largest_lead_in_either_order():
    short = message(3.2437693e-05, 3.2437735e-05)
    long = message(6.0e-05, 6.0e-05 + 90e-12)
    for text in (short + PROGRESS + long, long + PROGRESS + short):
        count, lead = dcrun.behind_vtime(text)
        assert count == 2
        assert lead == pytest.approx(90e-12, rel=1e-3)


def test_behind_vtime_lead_is_cosim_less_xspice():
    count, lead = dcrun.behind_vtime(PROGRESS + message(1.0e-06, 1.0e-06 + 42e-12))
    assert count == 1
    assert lead == pytest.approx(42e-12, rel=1e-3)


def test_a_log_without_messages_reads_zero():
    text = "Circuit: WAVSTI modulator at 0.8 of full scale DC\n" + PROGRESS + "p2r[0] = 1.8\n"
    assert dcrun.behind_vtime(text) == (0, 0.0)


def test_a_log_that_is_not_a_run_fails():
    with pytest.raises(dcrun.BadLog):
        dcrun.behind_vtime("")
    with pytest.raises(dcrun.BadLog):
        dcrun.behind_vtime("Circuit: WAVSTI\n" + message(1e-6, 2e-6))


def test_a_garbled_message_fails():
    cut = "Instance: adut   Message: XSPICE time is behind vtime:\nXSPICE 1e-06\n"
    with pytest.raises(dcrun.BadLog):
        dcrun.behind_vtime(PROGRESS + cut)
    with pytest.raises(dcrun.BadLog):
        dcrun.behind_vtime(PROGRESS + message(1e-06, 2e-06).replace("2e-06", "2e-0x6"))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(dcrun.BadLog):
        dcrun.read_log(tmp_path / "dc.log")


def test_quantizer_thresholds_and_ends():
    step = 2 / 7
    assert list(dcrun.quantize(np.array([-2.0, -5 * step / 2, -0.01, 0.01, 0.8, 2.0]))) == [0, 1, 3, 4, 6, 7]
    assert dcrun.quantize(0.8) == 6
    assert dcrun.quantize(-0.8) == 1


def sampling_table(sums, edge_times, vdd=1.8):
    # P2E falls at each edge; the plates hold u = S, v1 = v2 = 0 there
    time = np.sort(np.concatenate([edge_times - 1e-9, edge_times + 1e-9, [0.0, edge_times[-1] + 1e-6]]))
    p2e = np.where(np.isin(time, edge_times - 1e-9) | (time == 0.0), vdd, 0.0)
    u = np.interp(time, edge_times, sums)
    zero = np.zeros_like(time)
    return {"time": time, "vdd": np.full_like(time, vdd), "p2e": p2e, "u": u, "v1": zero, "v2": zero, "v2s": zero}


def test_sampled_sum_weights_each_plate():
    time = np.array([0.0, 1e-6, 2e-6])
    wave = {"time": time, "vdd": np.full(3, 1.6), "p2e": np.array([1.6, 1.6, 0.0]),
            "u": np.full(3, 0.1), "v1": np.full(3, 0.2), "v2": np.full(3, 0.3), "v2s": np.full(3, 0.1)}
    edges, sums = dcrun.sampled_sums(wave)
    assert edges == pytest.approx([1.5e-6])
    assert sums == pytest.approx([0.1 + 0.4 + 0.2])


def test_sampled_sum_without_a_p2e_edge_fails():
    wave = {"time": np.array([0.0, 1.0]), "vdd": np.full(2, 1.6), "p2e": np.full(2, 1.6),
            "u": np.zeros(2), "v1": np.zeros(2), "v2": np.zeros(2), "v2s": np.zeros(2)}
    with pytest.raises(wrdata.BadTable):
        dcrun.sampled_sums(wave)


def test_first_codes_that_follow_their_sums_pass():
    edges = np.arange(1, 6) * 1.5625e-6
    sums = np.array([0.8, -0.1, 0.3, -0.7, 0.0])
    stream = [3] + [int(dcrun.quantize(s)) for s in sums]
    assert dcrun.first_code_errors(stream, edges, edges + 2e-9, sums) == []


def test_a_wrong_first_code_is_found_in_either_position():
    edges = np.arange(1, 6) * 1.5625e-6
    sums = np.array([0.8, -0.1, 0.3, -0.7, 0.0])
    owed = [3] + [int(dcrun.quantize(s)) for s in sums]
    early = list(owed)
    early[1] = 0
    late = list(owed)
    late[4] = 7
    assert dcrun.first_code_errors(early, edges, edges, sums) == [1]
    assert dcrun.first_code_errors(late, edges, edges, sums) == [4]


def test_one_step_off_near_a_threshold_is_allowed_but_not_far_from_it():
    edges = np.arange(1, 6) * 1.5625e-6
    near = np.array([4 / 7 + 0.01, 0.5, 0.5, 0.5, 0.5])
    far = np.array([4 / 7 + 0.1, 0.5, 0.5, 0.5, 0.5])
    assert dcrun.first_code_errors([3, 5, 5, 5, 5, 5], edges, edges, near) == []
    assert dcrun.first_code_errors([3, 5, 5, 5, 5, 5], edges, edges, far) == [1]


def test_first_codes_without_a_nearby_sample_fail():
    edges = np.arange(1, 6) * 1.5625e-6
    with pytest.raises(wrdata.BadTable):
        dcrun.first_code_errors([3] * 6, edges, edges + 1e-6, np.zeros(5))


def test_late_inputs_are_counted():
    late = "Instance: adut   Message: Warning simulated event is in the past:\nXSPICE 2e-06\nEvent  1e-06\nCosim  3e-06\n"
    assert dcrun.late_inputs(PROGRESS) == 0
    assert dcrun.late_inputs(PROGRESS + late + message(1e-06, 2e-06) + late) == 2
    with pytest.raises(dcrun.BadLog):
        dcrun.late_inputs(late)
