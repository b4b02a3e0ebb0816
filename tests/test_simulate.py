# ==============================================================================
# test_simulate.py : batch ngspice runner
# ==============================================================================

import pytest

from copcolumnsizer import simulate

LOG = """
Circuit: * run at tt
trip_one            =  3.69634e-01
write_trip_mv = 3.69634e+02
rise = 1.5e-10 targ= 2.0e-10 trig= 5.0e-11
Total analysis time (seconds) = 0.291361
Stack = 0 bytes.
"""

DIVIDER = """resistive divider
r1 vdd mid 1k
r2 mid 0 3k
.control
op
let ratio = v(mid) / v(vdd)
print ratio
.endc
vvdd vdd 0 {vdd}
"""


def test_values_are_figures_only():
    assert simulate.values(LOG) == {"trip_one": 0.369634, "write_trip_mv": 369.634, "rise": 1.5e-10}


def test_error_lines_are_found():
    assert simulate.errors("ok\nError: measure trip failed!\n") == ["Error: measure trip failed!"]
    assert simulate.errors("Timestep too small; time = 1e-9\n")
    assert not simulate.errors(LOG)


def test_header_follows_the_corner():
    text = simulate.header(simulate.Corner("ss", "ss", 1.2, 85, "wcs", "wcs"))
    assert "cornerMOSlv.lib mos_ss\n" in text
    assert "cornerRES.lib res_wcs\n" in text and "cornerCAP.lib cap_wcs\n" in text
    assert ".temp 85\n" in text and ".param vdd=1.2\n" in text
    assert "_mismatch" in simulate.header(simulate.Corner("tt", "tt", 1.2, 27), seed=3)


def test_deck_needs_a_title():
    with pytest.raises(simulate.SimulationError, match="title"):
        simulate.deck("\n", simulate.Corner("tt", "tt", 1.2, 27))


def test_batch_runs_each_deck_in_its_own_folder(tmp_path):
    # a divider of 1k over 3k gives 0.75 of the supply, whatever the corner
    corners = [simulate.Corner("tt", "tt", 1.2, 27), simulate.Corner("ff", "ff", 1.32, 85)]
    jobs = [(corner.name, simulate.deck(DIVIDER, corner, netlist=None), {}) for corner in corners]
    runs = simulate.batch(jobs, tmp_path, count=2)
    assert [run.folder.name for run in runs] == ["tt", "ff"]
    for run in runs:
        assert run.values["ratio"] == pytest.approx(0.75, rel=1e-6)
        assert (run.folder / ".spiceinit").is_file()


def test_failed_run_raises(tmp_path):
    text = simulate.deck("broken deck\nxmissing a b no_such_subcircuit\n.op\n", simulate.Corner("tt", "tt", 1.2, 27))
    with pytest.raises(simulate.SimulationError):
        simulate.run(text, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(simulate.SimulationError, match="not installed"):
        simulate.run("title\n.end\n", tmp_path / "run")


def test_workers_never_exceed_the_cores():
    assert simulate.workers(10_000) == simulate.workers()
    assert simulate.workers(1) == 1


# a deck that keeps ngspice busy for about a second of CPU, without the kit's models
BUSY = """busy rc ladder
v1 in 0 pulse(0 1 0 10p 10p 5n 10n)
r1 in a 1k
c1 a 0 1p
r2 a b 1k
c2 b 0 1p
.control
tran 1p 200n
let top = maximum(v(b))
print top
.endc
.end
"""


def test_cpu_time_of_each_run_against_the_process_accounting(tmp_path):
    # second measure: the runs' own CPU time, one after another, against what the kernel charges this
    # process for its finished children over the same span
    import resource

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = [simulate.run(BUSY, tmp_path / f"run_{index}") for index in range(2)]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    charged = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    own = sum(run.cpu_s for run in runs)
    assert all(run.cpu_s > 0.05 for run in runs)
    assert own == pytest.approx(charged, rel=0.05, abs=0.02)
    assert not list(tmp_path.glob("run_0/.*.stdout")), "the runner leaves its output files behind"


def test_a_run_past_its_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "RUN_LIMIT_S", 0.05)
    with pytest.raises(simulate.SimulationError, match="ran past 0.05 s"):
        simulate.run(BUSY.replace("tran 1p 200n", "tran 0.01p 2000n"), tmp_path)


def test_each_run_holds_ngspice_to_one_thread(tmp_path):
    # OMP_NUM_THREADS=1 alone did not hold ngspice-45 to one thread; the run folder's .spiceinit must
    text = simulate.deck("threads\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"threads = $num_threads\"\n.endc\n",
                         simulate.Corner("tt", "tt", 1.2, 27), netlist=None)
    run = simulate.run(text, tmp_path / "run")
    init = (run.folder / ".spiceinit").read_text()
    assert init.rstrip("\n").split("\n")[-1] == "set num_threads=1"
    assert "psp103.osdi" in init
    assert run.values["threads"] == 1
