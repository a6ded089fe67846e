import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches/review/matching"))
import matching  # noqa: E402
from matching import MatchingError  # noqa: E402

KIT_MISMATCH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"

PAIR_NETLIST = """\
.subckt pair_nhv_cc D1 D2 G1 G2 S B
MM1 D1 G1 S B sg13_hv_nmos w=8u l=2u ng=4 m=1
MM2 D2 G2 S B sg13_hv_nmos w=8u l=2u ng=4 m=1
MM3 D1 B S B sg13_hv_nmos w=4u l=2u ng=2 m=1
.ends
"""

MIRROR_NETLIST = """\
.subckt mirror_phv IN OUT S B
MM1 IN IN S B sg13_hv_pmos w=8u l=2u ng=2 m=1
MM2 OUT IN S B sg13_hv_pmos w=8u l=2u ng=2 m=1
.ends
"""

MISMATCH = """\
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
"""

OPERATING_POINT = "pair_gm_id = 1.853566e+01\nmirror_gm_id = 1.211004e+01\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def samples_csv(pair, mirror):
    rows = ["bench,figure,seed,value"]
    rows += [f"pair,offset_mv,{seed},{value}" for seed, value in enumerate(pair, start=1)]
    rows += [f"mirror,error_pct,{seed},{value}" for seed, value in enumerate(mirror, start=1)]
    return "\n".join(rows) + "\n"


def arguments(folder, samples):
    class Arguments:
        operating_point = write(folder, "op.log", OPERATING_POINT)
        mismatch = write(folder, "mismatch.lib", MISMATCH)
        pair = write(folder, "pair.spice", PAIR_NETLIST)
        mirror = write(folder, "mirror.spice", MIRROR_NETLIST)
    Arguments.samples = write(folder, "samples.csv", samples)
    return Arguments


# agreement limits
@pytest.mark.parametrize("ratio, agrees", [(1.49, True), (1.5, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_agreement_limits(ratio, agrees):
    assert matching.agreement(ratio * 2.0, 2.0) == (pytest.approx(ratio), agrees)


def test_agreement_needs_positive_sigmas():
    with pytest.raises(MatchingError, match="must be positive"):
        matching.agreement(0.0, 1.0)
    with pytest.raises(MatchingError, match="must be positive"):
        matching.agreement(1.0, 0.0)


# sample statistics
@pytest.mark.parametrize("values, worst", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_worst_sample_in_both_orders(values, worst):
    assert matching.summary(values)["worst"] == worst


def test_summary_uses_sample_sigma():
    result = matching.summary([1.0, 2.0, 3.0, 4.0])
    assert result["mean"] == 2.5
    assert result["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert result["three_sigma"] == pytest.approx(3 * math.sqrt(5 / 3))


def test_one_sample_gives_no_sigma():
    with pytest.raises(MatchingError, match="1 samples give no sigma"):
        matching.summary([1.0])


# hand estimate
def test_pair_estimate_by_hand(tmp_path):
    devices = matching.matched_devices(write(tmp_path, "pair.spice", PAIR_NETLIST), "pair_nhv_cc")
    parameters = matching.read_mismatch(write(tmp_path, "mismatch.lib", MISMATCH), "sg13_hv_nmos")
    sigma, terms = matching.pair_offset(devices, parameters, 20.0)
    assert terms["delvto"] == pytest.approx(math.sqrt(2) * 7 / 4)
    assert terms["factuo"] == pytest.approx(math.sqrt(2) * 0.005 / 4 / 20 * 1e3)
    assert terms["dl"] == pytest.approx(math.sqrt(2) * 3e-9 / 2e-6 / 20 * 1e3)
    assert sigma == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))


def test_mirror_estimate_by_hand(tmp_path):
    devices = matching.matched_devices(write(tmp_path, "mirror.spice", MIRROR_NETLIST), "mirror_phv")
    parameters = matching.read_mismatch(write(tmp_path, "mismatch.lib", MISMATCH), "sg13_hv_pmos")
    sigma, terms = matching.mirror_error(devices, parameters, 10.0)
    assert terms["delvto"] == pytest.approx(math.sqrt(2) * 0.0045 / 4 * 10 * 100)
    assert terms["dw"] == pytest.approx(math.sqrt(2) * 3e-9 / 8e-6 * 100)
    assert sigma == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))


def test_kit_parameters():
    assert matching.read_mismatch(KIT_MISMATCH, "sg13_hv_nmos")["delvto"] == 0.007
    assert matching.read_mismatch(KIT_MISMATCH, "sg13_hv_pmos")["factuo"] == 0.004


def test_estimate_agrees(tmp_path, capsys):
    matching.estimate(arguments(tmp_path, samples_csv([-2.0, 0.0, 3.0], [-2.0, 0.0, 2.0])))
    output = capsys.readouterr().out
    assert "pair.offset_mv" in output and "mirror.error_pct" in output
    assert "worst 3.0000 mV" in output


def test_estimate_fails_outside_agreement(tmp_path):
    with pytest.raises(MatchingError, match="more than a factor of 1.5: pair, mirror"):
        matching.estimate(arguments(tmp_path, samples_csv([-0.5, 0.0, 0.5], [-0.5, 0.0, 0.5])))


def test_estimate_fails_without_a_bench(tmp_path):
    with pytest.raises(MatchingError, match="holds no mirror samples"):
        matching.estimate(arguments(tmp_path, "bench,figure,seed,value\npair,offset_mv,1,1.0\npair,offset_mv,2,-2.0\n"))


# bad inputs
@pytest.mark.parametrize("text, message", [
    ("bench,seed,value\n", "the header must be"),
    ("bench,figure,seed,value\npair,offset_mv,1\n", "line 2: expected 4 fields, found 3"),
    ("bench,figure,seed,value\npair,offset_mv,1,1.2.3\n", "line 2: '1.2.3' is not a number"),
    ("bench,figure,seed,value\npair,offset_mv,1,nan\n", "line 2: 'nan' is not a finite number"),
    ("bench,figure,seed,value\npair,offset_mv,one,1.0\n", "seed 'one' is not a whole number"),
    ("bench,figure,seed,value\npair,error_pct,1,1.0\n", "pair.error_pct is not a figure"),
    ("bench,figure,seed,value\npair,offset_mv,1,1.0\npair,offset_mv,1,2.0\n", "seed 1 of pair is there twice"),
    ("", "the header must be"),
])
def test_garbled_samples_fail(tmp_path, text, message):
    with pytest.raises(MatchingError, match=message):
        matching.read_samples(write(tmp_path, "samples.csv", text))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MatchingError, match="cannot read"):
        matching.read_samples(tmp_path / "absent.csv")
    with pytest.raises(MatchingError, match="cannot read"):
        matching.read_printed(tmp_path / "absent.log", ("pair_gm_id",))
    with pytest.raises(MatchingError, match="cannot read"):
        matching.read_mismatch(tmp_path / "absent.lib", "sg13_hv_nmos")


def test_operating_point_must_print_every_value(tmp_path):
    with pytest.raises(MatchingError, match="does not print mirror_gm_id"):
        matching.read_printed(write(tmp_path, "op.log", "pair_gm_id = 18.5\n"), ("pair_gm_id", "mirror_gm_id"))
    with pytest.raises(MatchingError, match="'18,5' is not a number"):
        matching.read_printed(write(tmp_path, "op.log", "pair_gm_id = 18,5\n"), ("pair_gm_id",))


def test_mismatch_parameter_missing(tmp_path):
    text = MISMATCH.replace(".param sg13g2_hv_pmos_dl_mm      = 3e-9\n", "")
    with pytest.raises(MatchingError, match="has no sg13g2_hv_pmos_dl_mm"):
        matching.read_mismatch(write(tmp_path, "mismatch.lib", text), "sg13_hv_pmos")


def test_matched_device_missing(tmp_path):
    text = MIRROR_NETLIST.replace("MM2", "MM7")
    with pytest.raises(MatchingError, match="has no MM2"):
        matching.matched_devices(write(tmp_path, "mirror.spice", text), "mirror_phv")


# collection from signoff sim runs
def sample_run(folder, seed, log):
    run = folder / f"typical_sample_{seed}"
    run.mkdir()
    write(run, "run.sp", f"* run at tt\n.option seed={seed} \n")
    write(run, "run.log", log)


def test_collect_in_seed_order(tmp_path, capsys):
    sample_run(tmp_path, 10, "offset_mv = -1.5e+00\n")
    sample_run(tmp_path, 2, "offset_mv = 2.5e-01\n")
    matching.main(["collect", str(tmp_path), "pair", "--header"])
    assert capsys.readouterr().out == "bench,figure,seed,value\npair,offset_mv,2,0.25\npair,offset_mv,10,-1.5\n"


def test_collect_fails_on_a_bad_run(tmp_path):
    with pytest.raises(SystemExit, match="holds no sample runs"):
        matching.main(["collect", str(tmp_path), "pair"])
    sample_run(tmp_path, 1, "Error: no convergence\n")
    with pytest.raises(SystemExit, match="does not print offset_mv"):
        matching.main(["collect", str(tmp_path), "pair"])
