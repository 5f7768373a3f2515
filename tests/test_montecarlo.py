import math

import pytest

from laburnum_gm import design, montecarlo
from laburnum_gm.montecarlo import MonteCarloError, Stats

HEADER = montecarlo.MODELS / "tt_27.spice"
TT_27_BIAS = {"agnd": 0.0, "vb_tail": -0.01306, "vb_out": -0.0135}   # window study of the core, tt 27 C


@pytest.fixture(scope="module")
def header():
    if not HEADER.is_file():
        pytest.fail(f"{HEADER} is missing: run make models first")
    return HEADER


# STATISTICS
def test_statistics_against_hand_figures():
    result = montecarlo.statistics([1.0, 2.0, 3.0, 4.0, 10.0])
    sigma = math.sqrt((9 + 4 + 1 + 0 + 36) / 4)
    assert result.count == 5
    assert result.mean == pytest.approx(4.0)
    assert result.sigma == pytest.approx(sigma)
    assert result.low == pytest.approx(4.0 - 3 * sigma)
    assert result.high == pytest.approx(4.0 + 3 * sigma)


def test_limit_is_caught_just_past_15_mv():
    inside = montecarlo.statistics([0.1 - 3.5, 0.1 + 3.5])
    past = montecarlo.statistics([0.1 - 3.515, 0.1 + 3.515])
    below = montecarlo.statistics([-0.1 - 3.515, -0.1 + 3.515])
    assert inside.high == pytest.approx(0.1 + 3 * 3.5 * math.sqrt(2))
    assert inside.within()
    assert past.high == pytest.approx(15.0129, abs=1e-4)
    assert not past.within()
    assert below.low == pytest.approx(-15.0129, abs=1e-4)
    assert not below.within()


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")], [1.0, None]])
def test_statistics_refuse_too_few_or_bad_samples(values):
    with pytest.raises(MonteCarloError):
        montecarlo.statistics(values)


def test_parse_reads_every_sample():
    text = "junk\nmc_sample 1 -1.25 0.5\nmc_sample 2 2.0e+00 -3.5e-01\n"
    assert montecarlo.parse(text, 2) == [(-1.25, 0.5), (2.0, -0.35)]


@pytest.mark.parametrize("text, message", [
    ("mc_sample 1 1.5 0.2\n", "1 of 2 samples gave no offset"),
    ("mc_sample 1 1.5 0.2\nmc_sample 2  \n", "sample 2 gave no offset"),
    ("mc_sample 1 1.5 0.2\nmc_sample 2 $&offset 0.1\n", "sample 2 gave no offset"),
    ("mc_sample 1 1.5 0.2\nmc_sample 2 nan 0.1\n", "non-finite"),
    ("mc_sample 1 1.5 0.2\nmc_sample 1 1.5 0.2\nmc_sample 2 1 1\n", "reported twice"),
    ("", "2 of 2 samples gave no offset"),
])
def test_parse_fails_on_missing_or_garbled_output(text, message):
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.parse(text, 2)


def test_worst_point_in_both_orders():
    small, large = Stats(30, 1.0, 2.0), Stats(30, -3.0, 2.0)
    assert montecarlo.worst({"tt_0": small, "sf_60": large}) == "sf_60"
    assert montecarlo.worst({"sf_60": large, "tt_0": small}) == "sf_60"
    assert montecarlo.worst({"ff_0": Stats(30, 4.0, 1.0), "fs_60": Stats(30, -4.0, 1.1)}) == "fs_60"


# DECK
def test_header_switches_mismatch_on_and_drops_the_seed(header):
    text, temp = montecarlo.mismatch_header(header)
    assert temp == 27
    assert ".param MC_MM_SWITCH=1" in text
    assert "MC_MM_SWITCH=0" not in text
    assert ".option seed" not in text.lower()


def test_seeds_do_not_overlap_between_runs():
    first, second = montecarlo.sample_seeds(1, 300), montecarlo.sample_seeds(2, 300)
    assert len(set(first)) == 300
    assert not set(first) & set(second)


def test_looped_sample_equals_its_own_process(header, tmp_path):
    text, temp = montecarlo.mismatch_header(header)
    chosen = design.load_vdta()
    seeds = montecarlo.sample_seeds(1, 2)
    looped = montecarlo.run_deck(montecarlo.deck(chosen, text, TT_27_BIAS, temp, seeds, second=False),
                                 tmp_path / "looped.spice")
    alone = montecarlo.deck(chosen, text + f".option seed={seeds[1]}\n", TT_27_BIAS, temp, [seeds[1]], second=False)
    alone = alone.replace(f"setseed {seeds[1]}\nreset\n", "")
    single = montecarlo.run_deck(alone, tmp_path / "alone.spice")
    assert montecarlo.parse(looped, 2)[1] == montecarlo.parse(single, 1)[0]


def test_mismatch_acts_at_tt_27(header, tmp_path):
    seeds = montecarlo.sample_seeds(1, 5)
    first, z = montecarlo.run_point("tt_27", design.load_vdta(), seeds, TT_27_BIAS, out=tmp_path,
                                    models=header.parent)
    rows = (tmp_path / "tt_27" / "samples.csv").read_text().splitlines()[1:]
    offsets = [float(row.split(",")[2]) for row in rows]
    offsets_z = [float(row.split(",")[3]) for row in rows]
    assert len(offsets) == 5
    assert all(math.isfinite(value) for value in offsets + offsets_z)
    assert len(set(offsets)) == 5 and len(set(offsets_z)) == 5
    assert 0.1 < first.sigma < 15 and 0.1 < z.sigma < 15


# BIAS FROM THE WINDOW STUDY
def test_window_bias_reads_its_point(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("point,agnd,vb_tail,vb_out\nsf_0,-128,-156.3,-153.4\nfs_60,117.5,147.6,143.1\n")
    assert montecarlo.window_bias("fs_60", table) == pytest.approx({"agnd": 0.1175, "vb_tail": 0.1476, "vb_out": 0.1431})
    assert montecarlo.window_bias("sf_0", table)["agnd"] == pytest.approx(-0.128)


@pytest.mark.parametrize("text, message", [
    (None, "run make window first"),
    ("point,agnd,vb_tail,vb_out\ntt_0,1,2,3\n", "no row for sf_0"),
    ("point,agnd,vb_tail,vb_out\nsf_0,1,x,3\n", "no readable"),
    ("point,agnd,vb_out\nsf_0,1,3\n", "no readable"),
])
def test_window_bias_fails_on_missing_or_garbled_table(tmp_path, text, message):
    table = tmp_path / "table.csv"
    if text is not None:
        table.write_text(text)
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.window_bias("sf_0", table)


def test_replica_bias_draws_its_own_devices():
    chosen = design.load_vdta()
    text = montecarlo.deck(chosen, "* header\n", TT_27_BIAS, 27.0, [100001], second=False, replicas=True)
    for line in ("vvb1 vb1 vbo1 0", "vvb2 vb2 vbt1 0", "vvb3 vb3 vbo2 0", "vvb4 vb4 vbt2 0", "vagnd agnd 0 0"):
        assert line in text
    assert text.count("\nxr1 ") == text.count("\nxn1 ") == text.count("\nxr2 ") == 1
    assert "mult=1e+30" not in text and "mult=1e30" not in text
