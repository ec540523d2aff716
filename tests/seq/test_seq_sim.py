import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
spec = importlib.util.spec_from_file_location("seq_sim", os.path.join(ROOT, "scripts", "seq_sim.py"))
seq_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_sim)

# figure lines

def test_figure_reads_last_line():
    output = "seq_bench.checks = 804\nFAIL 12.000 ns [normal] ready early\nseq_bench.failures = 3\n"
    assert seq_sim.figure(output, "seq_bench", "failures") == 3


def test_figure_must_be_last():
    output = "seq_bench.failures = 0\nFAIL 12.000 ns [normal] ready early\n"
    with pytest.raises(seq_sim.SimError):
        seq_sim.figure(output, "seq_bench", "failures")


@pytest.mark.parametrize("output", ["", "\n\n", "seq_bench.checks = 804\n",
                                    "seq_bench.failures = x\n", "seq_bench.failures = -1\n",
                                    "seq_bench.failures =\n", "seq_reset.failures = 0\n"])
def test_figure_missing_or_garbled(output):
    with pytest.raises(seq_sim.SimError):
        seq_sim.figure(output, "seq_bench", "failures")


def test_checks():
    assert seq_sim.checks("seq_bench.checks = 804\nseq_bench.failures = 0\n", "seq_bench") == 804
    for output in ["seq_bench.failures = 0\n", "seq_bench.checks = 0\nseq_bench.failures = 0\n"]:
        with pytest.raises(seq_sim.SimError):
            seq_sim.checks(output, "seq_bench")


# whole runs on stand-in sources

def project(tmp_path, rtl, bench):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "tests" / "seq").mkdir(parents=True)
    (tmp_path / "rtl" / "dogts_seq.sv").write_text(rtl)
    (tmp_path / "tests" / "seq" / "dogts_macro_model.sv").write_text("")
    (tmp_path / "tests" / "seq" / "seq_bench.sv").write_text(bench)
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    return str(tmp_path), str(scratch)


STAND_IN = """module dogts_seq; endmodule
"""


def counted_bench(default_failures, short_failures):
    return f"""module seq_bench;
    parameter int SETTLE_CYCLES = 1024;
    initial begin
        $display("seq_bench.checks = 10");
        $display("seq_bench.failures = %0d", SETTLE_CYCLES == 1024 ? {default_failures} : {short_failures});
    end
endmodule
"""


@pytest.mark.parametrize("default_failures, short_failures", [(0, 5), (5, 0)])
def test_every_run_is_printed(tmp_path, capsys, default_failures, short_failures):
    root, scratch = project(tmp_path, STAND_IN, counted_bench(default_failures, short_failures))
    assert seq_sim.run("bench", scratch, root) == [default_failures, short_failures]
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == [f"failures = {default_failures}", f"failures = {short_failures}"]


@pytest.mark.parametrize("rtl, bench", [
    ("module dogts_seq; wire; endmodule\n", counted_bench(0, 0)),
    (STAND_IN, 'module seq_bench; initial $fatal(1, "stopped"); endmodule\n'),
    (STAND_IN, "module seq_bench; initial $display(\"seq_bench.checks = 10\"); endmodule\n"),
])
def test_failed_run_prints_no_figure(tmp_path, capsys, rtl, bench):
    root, scratch = project(tmp_path, rtl, bench)
    with pytest.raises(seq_sim.SimError):
        seq_sim.run("bench", scratch, root)
    assert "failures =" not in capsys.readouterr().out
