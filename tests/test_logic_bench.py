from pathlib import Path

import pytest

from khasm import logic_bench
from khasm.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_counts_known_answer():
    assert logic_bench.counts(read("clean.log")) == (12845, 0)
    assert logic_bench.counts(read("reset_clean.log")) == (246, 0)
    assert logic_bench.counts(read("failing.log")) == (12845, 11980)


@pytest.mark.parametrize("log", [
    read("watchdog.log"),
    "",
    "checks = 4211\n",
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 4211\nfailures = x\n",
    "checks = 4211\nfailures = -1\n",
    "checks = 4211\nfailures = 0\nfailures = 0\n",
])
def test_counts_garbled_fails(log):
    with pytest.raises(MeasureError):
        logic_bench.counts(log)


def run_bench(monkeypatch, capsys, folder, rtl=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if rtl is not None:
        monkeypatch.setattr(logic_bench, "RTL", rtl)
    status = logic_bench.main()
    return status, capsys.readouterr().out.splitlines()[-1]


def test_bench_passes_the_register(tmp_path, monkeypatch, capsys):
    assert run_bench(monkeypatch, capsys, tmp_path) == (0, "failures = 0")


@pytest.mark.parametrize("old, new", [
    ("gain[WDATA[10]]   <= WDATA[9:5];", "gain[WDATA[10]]   <= WDATA[8:4];"),
    ("localparam logic [4:0] GAIN_RESET = 5'd16;", "localparam logic [4:0] GAIN_RESET = 5'd15;"),
    ("end else if (WE) begin", "end else begin"),
    ("offset[WDATA[10]] <= WDATA[4:0];", "offset[WDATA[9]] <= WDATA[4:0];"),
    ("gain[WDATA[10]]   <= WDATA[9:5];", "gain[0]   <= WDATA[9:5];"),
    ("gain   <= {2{GAIN_RESET}};", "gain[0] <= GAIN_RESET;"),
    ("assign OFS  = offset[RANGE];", "assign OFS  = offset[!RANGE];"),
    ("assign GAIN = gain[RANGE];", "assign GAIN = gain[0];"),
    ("assign RSEL = RANGE;", "assign RSEL = 1'b0;"),
    ("assign RSEL = RANGE;", "always_ff @(posedge CLK) RSEL <= RANGE;"),
])
def test_bench_catches_a_wrong_register(tmp_path, monkeypatch, capsys, old, new):
    text = logic_bench.RTL.read_text()
    assert old in text
    rtl = tmp_path / "khasm_trim.sv"
    rtl.write_text(text.replace(old, new))
    status, last = run_bench(monkeypatch, capsys, tmp_path, rtl)
    assert status == 0
    assert last.startswith("failures = ") and int(last.split()[-1]) > 0


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    rtl = tmp_path / "khasm_trim.sv"
    rtl.write_text(logic_bench.RTL.read_text().replace("endmodule", ""))
    assert run_bench(monkeypatch, capsys, tmp_path, rtl) == (1, f"failures = {logic_bench.FAILED}")


def test_missing_folder_fails(tmp_path, monkeypatch, capsys):
    assert run_bench(monkeypatch, capsys, tmp_path / "absent") == (1, f"failures = {logic_bench.FAILED}")
