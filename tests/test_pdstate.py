import pytest

from sawrx_meas import pdstate
from sawrx_meas.waves import MeasureError, read_raw

TIME = [0.0, 1e-7, 2e-7, 3e-7, 4e-7]


def raw_text(vectors):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(TIME)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(TIME)):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def record(pre_entry=0.0, pre_powerup=0.0, current_entry=-0.3e-6, out_powerup=0.0):
    vectors = {"time": TIME}
    for history, pre, current, out in (("entry", pre_entry, current_entry, 0.0), ("powerup", pre_powerup, -0.1e-6, out_powerup)):
        for level in ("low", "high"):
            vectors[f"xh_{history}_{level}.pre"] = [pre] * 5
            vectors[f"out_{history}_{level}"] = [out] * 5
            vectors[f"xh_{history}_{level}.xbias.xm1.nsg13_hv_pmos#internal"] = [0.5 if history == "entry" else 0.0] * 5
            vectors[f"vio_{history}_{level}#branch"] = [current] * 5
            vectors[f"vcore_{history}_{level}#branch"] = [-0.05e-6] * 5
    return vectors


def test_known_state(tmp_path):
    path = tmp_path / "pd.raw"
    path.write_text(raw_text(record(pre_entry=0.012)))
    figures, node = pdstate.judge(read_raw(path), 2e-7)
    assert figures["float_mv"] == pytest.approx(12.0)
    assert figures["ipd_ua"] == pytest.approx(0.35)
    assert figures["out_mv"] == pytest.approx(0.0)
    assert node.endswith(":pre")


def test_shared_pd_net_counts_for_both_levels():
    vectors = record()
    vectors["pd_entry"] = [1.2] * 5
    vectors["pd_powerup"] = [1.17] * 5
    figures, node = pdstate.judge(vectors, 2e-7)
    assert figures["float_mv"] == pytest.approx(30.0)
    assert node.endswith(":pd")


@pytest.mark.parametrize("entry, powerup", [(0.03, 0.0), (0.0, 0.03)])
def test_spread_in_either_order(entry, powerup):
    figures, _ = pdstate.judge(record(pre_entry=entry, pre_powerup=powerup), 2e-7)
    assert figures["float_mv"] == pytest.approx(30.0)


def test_worst_current_is_taken():
    figures, _ = pdstate.judge(record(current_entry=-2e-6), 2e-7)
    assert figures["ipd_ua"] == pytest.approx(2.05)


def test_high_output_is_reported():
    figures, _ = pdstate.judge(record(out_powerup=0.8), 2e-7)
    assert figures["out_mv"] == pytest.approx(800.0)


def test_one_history_fails():
    vectors = {name: values for name, values in record().items() if "powerup" not in name}
    with pytest.raises(MeasureError):
        pdstate.judge(vectors, 2e-7)


def test_cut_raw_file_fails(tmp_path):
    path = tmp_path / "pd.raw"
    path.write_text(raw_text(record())[:-40])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pdstate.main(["--window", "2e-7"]) == 1
