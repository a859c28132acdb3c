import subprocess

import pytest

from kotsa import discriminator_study as study
from kotsa import specification
from kotsa.discriminator_study import StudyError


@pytest.fixture(scope="module")
def rows():
    return specification.load().rows


def summary(armed=9.0, latency=450.0, sigma=15.0, threshold=0.45, delay=180.0, three=495.0):
    def entry(value):
        return {"where": "ss_cold_vex_2.0", "value": value}
    return {"armed_current": entry(armed), "latency": entry(latency), "latency_sigma": entry(sigma),
            "discriminator_threshold": entry(threshold), "discriminator_delay": entry(delay),
            "latency_3sigma": entry(three)}


def both_orders(first, second):
    return [dict([first, second]), dict([second, first])]


@pytest.mark.parametrize("values", both_orders(("fs_cold", 0.69), ("tt", 0.57)))
def test_worst_threshold_is_the_one_furthest_above_the_window(values, rows):
    assert study.worst(values, rows["discriminator_threshold"]) == ("fs_cold", 0.69)


@pytest.mark.parametrize("values", both_orders(("ff_hot", 0.21), ("tt", 0.45)))
def test_worst_threshold_near_the_lower_bound(values, rows):
    # 0.21 V keeps 5 % of the 0.2 V bound, 0.45 V keeps 10 % of the 0.5 V bound
    assert study.worst(values, rows["discriminator_threshold"]) == ("ff_hot", 0.21)


@pytest.mark.parametrize("values", both_orders(("ss_cold_vex_2.0", 264.9), ("ss_cold_vex_3.0", 241.0)))
def test_worst_delay_is_the_longest(values, rows):
    assert study.worst(values, rows["discriminator_delay"]) == ("ss_cold_vex_2.0", 264.9)


@pytest.mark.parametrize("values", both_orders(("ff_hot", 9.25), ("tt", 4.1)))
def test_worst_armed_current_is_the_largest(values, rows):
    assert study.worst(values, rows["armed_current"]) == ("ff_hot", 9.25)


@pytest.mark.parametrize("values", both_orders(("ss_cold_vex_2.0", 1.26), ("ss_cold_vex_3.0", 1.31)))
def test_worst_without_a_row_is_the_greatest(values):
    assert study.worst(values) == ("ss_cold_vex_3.0", 1.31)


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError):
        study.worst({})


@pytest.mark.parametrize("armed, held", [(9.99, True), (10.01, False)])
def test_armed_current_just_past_its_limit(armed, held, rows):
    assert dict(study.standing(summary(armed=armed), rows))["armed_current missed"] == (0 if held else 1)


# each case: the candidate that must win, the one that must lose, and the key that decides
CASES = [
    (summary(armed=9.9, threshold=0.69, delay=290), summary(armed=10.1, threshold=0.45, delay=150),
     "armed_current missed"),
    (summary(latency=495, threshold=0.69), summary(latency=505, threshold=0.45), "binding rows missed"),
    (summary(sigma=24, threshold=0.69), summary(sigma=26, threshold=0.45), "binding rows missed"),
    (summary(threshold=0.45, delay=290, three=520), summary(threshold=0.55, delay=290, three=480),
     "discriminator rows missed"),
    (summary(threshold=0.55, delay=230), summary(threshold=0.64, delay=230), "discriminator shortfall"),
    (summary(threshold=0.55, delay=230, three=498), summary(threshold=0.55, delay=230, three=512),
     "latency mean plus three sigma"),
]


@pytest.mark.parametrize("winner, loser, key", CASES)
@pytest.mark.parametrize("winner_first", [True, False])
def test_choice_in_both_orders(winner, loser, key, winner_first, rows):
    summaries = {"winner": winner, "loser": loser} if winner_first else {"loser": loser, "winner": winner}
    chosen, decided = study.choose(summaries, rows)
    assert chosen == "winner"
    assert decided["loser"][0] == key


def test_a_tie_goes_to_the_earlier_candidate(rows):
    chosen, decided = study.choose({"first": summary(), "second": summary()}, rows)
    assert chosen == "first"
    assert decided["second"][1] is None


def test_choice_of_nothing_fails(rows):
    with pytest.raises(StudyError):
        study.choose({}, rows)


def sweep_point(length, missed, shortfall, latency_missed=0):
    return {"length_um": length, "input_n_fingers": 12, "missed": missed, "shortfall": shortfall,
            "latency_missed": latency_missed}


PAIRS = [
    (sweep_point(4.0, 2, 0.5), sweep_point(8.0, 1, 0.3, latency_missed=1)),
    (sweep_point(4.0, 1, 0.2), sweep_point(8.0, 2, 0.1)),
    (sweep_point(4.0, 1, 0.2), sweep_point(8.0, 1, 0.3)),
]


@pytest.mark.parametrize("winner, loser", PAIRS)
@pytest.mark.parametrize("winner_first", [True, False])
def test_sweep_pick_in_both_orders(winner, loser, winner_first):
    points = [winner, loser] if winner_first else [loser, winner]
    assert study.pick_sweep(points)["length_um"] == 4.0


def test_empty_sweep_fails():
    with pytest.raises(StudyError):
        study.pick_sweep([])


LOG = """discriminator_threshold_v=  5.658009e-01
out_unarmed_ratio = 2.04744E-05
discriminator_delay_s=  1.784824e-10 targ=  8.567862e-10 trig=  6.783038e-10
discriminator_delay_ps = 178.482
"""


def test_figures_are_read():
    values = study.read_figures(LOG, study.DISCRIMINATOR_FIGURES, "tt")
    assert values == {"discriminator_threshold_v": 0.5658009, "discriminator_delay_ps": 178.482,
                      "out_unarmed_ratio": 2.04744e-05}


def test_out_falling_is_the_target_of_out_high():
    log = "out_high_s          =  1.182330e-08 targ=  1.122904e-07 trig=  1.004671e-07\n"
    assert study.read_figures(log, ("out_high_s", "out_fall_s"), "ss_cold") == {"out_high_s": 1.18233e-08,
                                                                               "out_fall_s": 1.122904e-07}


def test_a_missing_figure_fails():
    with pytest.raises(StudyError, match="discriminator_delay_ps"):
        study.read_figures(LOG.replace("discriminator_delay_ps = 178.482\n", ""), study.DISCRIMINATOR_FIGURES, "tt")


@pytest.mark.parametrize("garbled", ["failed", "nan", "1.2.3", "inf", "178.48ps"])
def test_a_garbled_figure_fails(garbled):
    with pytest.raises(StudyError):
        study.read_figures(LOG.replace("178.482", garbled), study.DISCRIMINATOR_FIGURES, "tt")


def test_a_missing_run_fails(tmp_path):
    run = tmp_path / "spec" / "discriminator" / "tt_vex_2.0"
    run.mkdir(parents=True)
    (run / "run.log").write_text(LOG)
    assert study.read_runs(tmp_path, "discriminator", ["tt_vex_2.0"], study.DISCRIMINATOR_FIGURES)
    with pytest.raises(StudyError, match="no run.log"):
        study.read_runs(tmp_path, "discriminator", ["tt_vex_2.0", "tt_vex_3.0"], study.DISCRIMINATOR_FIGURES)


def test_run_folders_follow_signoff():
    assert study.run_folder("ss_cold", 2.0, 7) == "ss_cold_vex_2.0_sample_7"
    assert study.run_folder("ff_hot") == "ff_hot"


def test_spread_of_the_samples():
    mean, sigma, three = study.spread([440.68, 465.5])
    assert mean == pytest.approx(453.09)
    assert sigma == pytest.approx(17.55, abs=0.01)
    assert three == pytest.approx(mean + 3 * sigma)


def test_one_sample_gives_no_spread():
    with pytest.raises(StudyError):
        study.spread([450.0])


def test_a_patch_that_finds_no_line_fails():
    with pytest.raises(StudyError):
        study.patch("xdut a b c discriminator\n", "xprobe", "xprobe pbias", "latency.sp")


def test_every_bench_patch_finds_its_line(root):
    for bench, changes in study.BENCH_PATCHES.items():
        text = (root / "benches" / bench).read_text()
        for old, new in changes:
            text = study.patch(text, old, new, bench)


@pytest.mark.parametrize("code, fails", [(0, False), (1, False), (2, True), (-9, True)])
def test_signoff_exit_codes(code, fails, tmp_path, monkeypatch):
    monkeypatch.setattr(study.subprocess, "run",
                        lambda *a, **k: subprocess.CompletedProcess(a[0], code, "SIGNOFF", ""))
    if fails:
        with pytest.raises(StudyError):
            study.signoff_sim(tmp_path, "discriminator", "runs/discriminator")
    else:
        study.signoff_sim(tmp_path, "discriminator", "runs/discriminator")


def test_candidate_topologies_differ_only_where_stated(root):
    base = study.topology_data("disarmed_nand")
    half = study.topology_data("output_half_micron")
    assert {k: v for k, v in half.items() if k != "sizes"} == {k: v for k, v in base.items() if k != "sizes"}
    changed = {name for name in base["sizes"] if base["sizes"][name] != half["sizes"][name]}
    assert changed == {"buffer_p_length_um", "buffer_p_fingers"}
    load = study.topology_data("current_load")
    assert load["cells"]["discriminator"]["devices"]["input_p"]["gate"] == "pbias"
    assert "pbias" in load["cells"]["bias"]["ports"]
    assert base["cells"]["discriminator"]["devices"]["input_p"]["gate"] == "sense"


@pytest.mark.parametrize("value, met", [(0.01, True), (-0.01, False), (float("nan"), False)])
def test_a_function_row_with_a_zero_limit(value, met, rows):
    assert study.held(rows["function_break"], value) is met


@pytest.mark.parametrize("samples, expected", [(None, "0"), (40, "40")])
def test_samples_run_only_when_asked_for(samples, expected, tmp_path, monkeypatch):
    calls = []

    def fake(command, **_):
        calls.append(command)
        return subprocess.CompletedProcess(command, 0, "", "")
    monkeypatch.setattr(study.subprocess, "run", fake)
    if samples is None:
        study.signoff_sim(tmp_path, "latency", "runs/latency")
    else:
        study.signoff_sim(tmp_path, "latency", "runs/latency", samples=samples)
    assert calls[0][calls[0].index("--samples") + 1] == expected


NO_EDGE_LOG = """threshold_v = 0.550513
Error: measure  latency_s  trig(TARG) : out of interval
 meas tran latency_s trig v(trigger) val=0.5 rise=1 targ v(out) val=0.54 rise=1 failed!
latency_ps = 
sense_lag_ps = 13.3703
latency_quenched = 0
"""


def test_a_block_that_never_fires_counts_as_an_infinite_latency():
    assert study.read_latency(NO_EDGE_LOG, "sample 22")["latency_ps"] == float("inf")


@pytest.mark.parametrize("change", [("latency_quenched = 0", "latency_quenched = 1"),
                                    (" meas tran latency_s", " meas tran other_s"),
                                    ("threshold_v = 0.550513\n", "")])
def test_any_other_missing_latency_fails(change):
    with pytest.raises(StudyError):
        study.read_latency(NO_EDGE_LOG.replace(*change), "sample 22")


def test_a_sample_without_an_edge_makes_the_spread_infinite():
    assert study.spread([450.0, float("inf"), 460.0]) == (float("inf"),) * 3


def test_an_infinite_spread_misses_the_sigma_row(rows):
    place = dict(study.standing(summary(sigma=float("inf"), three=float("inf")), rows))
    assert place["binding rows missed"] == 1


def test_a_latency_run_with_an_edge_reads_as_printed():
    log = "threshold_v = 0.55913\nlatency_ps = 461.126\nsense_lag_ps = 17.4025\nlatency_quenched = 1\n"
    assert study.read_latency(log, "nominal")["latency_ps"] == 461.126
