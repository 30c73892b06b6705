import pytest

import readme_results
from readme_results import ResultsError, bench_source, sources

DRAWN = "* The cells of bench pulse\n* csa, extracted by Magic\n.subckt csa in out\n.ends\n* shaper\n.subckt shaper in out\n.ends\n"
PLAIN = "* The cells of bench pulse\n* csa\n.subckt csa in out\n.ends\n* shaper\n.subckt shaper in out\n.ends\n"


def runs(tmp_path, bench, *texts):
    for number, text in enumerate(texts):
        folder = tmp_path / bench / f"tt_{number}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    return tmp_path


def test_drawn_core_with_schematic_blocks(tmp_path):
    assert bench_source(runs(tmp_path, "pulse", DRAWN, DRAWN), "pulse") == "extracted csa, schematic shaper"


def test_schematic_alone(tmp_path):
    assert bench_source(runs(tmp_path, "trim", PLAIN), "trim") == "schematic"


def test_runs_that_differ_fail(tmp_path):
    with pytest.raises(ResultsError, match="different netlists"):
        bench_source(runs(tmp_path, "pulse", DRAWN, PLAIN), "pulse")


def test_run_without_cells_fails(tmp_path):
    (tmp_path / "pulse" / "tt").mkdir(parents=True)
    with pytest.raises(ResultsError, match="no cells.spice"):
        bench_source(tmp_path, "pulse")


def test_bench_without_runs_fails(tmp_path):
    with pytest.raises(ResultsError, match="no runs"):
        bench_source(tmp_path, "pulse")


def test_model_row_compares_with_its_runs(tmp_path):
    runs(tmp_path, "model", DRAWN)
    runs(tmp_path, "pulse", DRAWN)
    specs = {"model": {"figure": "model.peak_error_pct"}, "function": {"figure": "pulse.peak_v"}}
    values = [{"row": "model"}, {"row": "function"}, {"row": "function"}]
    assert sources(values, specs, tmp_path) == {
        "function": "extracted csa, schematic shaper",
        "model": "model against extracted csa, schematic shaper",
    }


@pytest.mark.parametrize("document", ["README.md", "doc/datasheet.md"])
def test_documents_have_the_result_markers(document):
    text = (readme_results.ROOT / document).read_text()
    assert readme_results.BEGIN in text and readme_results.END in text


def test_row_with_escaped_bars_in_its_description(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(
        "| Row | Limit | Worst |\n|---|---|---|\n"
        "| Largest \\|Vgs\\| of any MOSFET | at most 1.95 | 2.3 |\n"
        "| Power | at most 500 | 352 |\n"
    )
    specs = {"rating": {"about": "Largest |Vgs| of any MOSFET"}, "power": {"about": "Power"}}
    rows = readme_results.table_rows(table, specs, {"rating": "extracted csa", "power": "schematic"})
    assert rows[2].endswith("| 2.3 | extracted csa |")
    assert rows[3].endswith("| 352 | schematic |")


def test_row_that_the_configuration_lacks_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n| Something else | at most 1 |\n")
    with pytest.raises(ResultsError, match="Something else"):
        readme_results.table_rows(table, {"power": {"about": "Power"}}, {})
