# ---------------------------------------------------------------------------
# test_run_flow.py  Flow figures read from known reports
# ---------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

# three nets: routed, unrouted with two pins, and a lone pin
NETS = """\
NETS {declared} ;
    - a ( PIN clk ) ( u1 CLK ) + USE SIGNAL
      + ROUTED met1 ( 100 200 ) ( 300 * )
      NEW li1 ( 100 200 ) L1M1_PR_MR ;
    - b ( u1 Q ) ( u2 A ) + USE SIGNAL ;
    - c ( u3 X ) + USE SIGNAL ;
END NETS
"""


def write_def(work, declared=3):
    path = work / "results" / run_flow.DESIGN / "6_final.def"
    path.parent.mkdir(parents=True)
    path.write_text("DESIGN havel_capture ;\n" + NETS.format(declared=declared) + "END DESIGN\n")


def write_metrics(work, name, text):
    path = work / "logs" / run_flow.DESIGN / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_unrouted_net_counted(tmp_path):
    write_def(tmp_path)
    assert run_flow.unrouted_nets(tmp_path) == 1


def test_net_count_mismatch_fails(tmp_path):
    write_def(tmp_path, declared=4)
    with pytest.raises(run_flow.FlowError):
        run_flow.unrouted_nets(tmp_path)


def test_missing_def_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.unrouted_nets(tmp_path)


def test_metric_read(tmp_path):
    write_metrics(tmp_path, "6_report.json",
                  json.dumps({"finish__timing__setup__ws": 13.5, "finish__timing__hold__ws": -0.02}))
    assert run_flow.metric(tmp_path, "6_report.json", "finish__timing__setup__ws") == 13.5
    assert run_flow.metric(tmp_path, "6_report.json", "finish__timing__hold__ws") == -0.02


@pytest.mark.parametrize("text", ['{"finish__timing__setup__ws": "N/A"}', "{}", "{garbled"])
def test_bad_metric_fails(tmp_path, text):
    write_metrics(tmp_path, "6_report.json", text)
    with pytest.raises(run_flow.FlowError):
        run_flow.metric(tmp_path, "6_report.json", "finish__timing__setup__ws")


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.metric(tmp_path, "5_2_route.json", "detailedroute__route__drc_errors")
