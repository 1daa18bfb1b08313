# -----------------------------------------------------------------------------
# test_runcache.py  Keys and reuse of finished ngspice runs
# -----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import runcache  # noqa: E402
import spicerun  # noqa: E402
from runcache import CacheError, RunCache  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def deck_with(header):
    return f'* title\n.include "{header}"\nr1 a 0 1k\n.tran 1p 1n\n.end\n'


# -----------------------------------------------------------------------------
# Keys
# -----------------------------------------------------------------------------

def test_key_follows_included_content_not_its_path(tmp_path):
    cache = RunCache(tmp_path / "cache", version="ngspice-test")
    first = write(tmp_path / "a" / "header.spice", "* tt\n.param vdd=0.7\n")
    second = write(tmp_path / "b" / "header.spice", "* another comment\n\n.param vdd=0.7\n")
    third = write(tmp_path / "c" / "header.spice", "* tt\n.param vdd=0.665\n")
    key = cache.key(deck_with(first), tmp_path, environ={})
    assert cache.key(deck_with(second), tmp_path, environ={}) == key
    assert cache.key(deck_with(third), tmp_path, environ={}) != key


def test_key_follows_nested_includes_and_the_deck(tmp_path):
    cache = RunCache(tmp_path / "cache", version="ngspice-test")
    models = write(tmp_path / "models.pm", ".model n nmos level=1\n")
    header = write(tmp_path / "header.spice", f".include {models}\n.temp 25\n")
    key = cache.key(deck_with(header), tmp_path, environ={})
    assert cache.key(deck_with(header).replace("* title", "* other title"), tmp_path, environ={}) == key
    assert cache.key(deck_with(header).replace("1k", "2k"), tmp_path, environ={}) != key
    models.write_text(".model n nmos level=2\n")
    assert cache.key(deck_with(header), tmp_path, environ={}) != key


def test_key_follows_the_version_and_the_startup_file(tmp_path):
    header = write(tmp_path / "header.spice", ".temp 25\n")
    init = write(tmp_path / "init" / ".spiceinit", "set num_threads=1\n")
    key = RunCache(tmp_path, version="a").key(deck_with(header), tmp_path, environ={"SPICE_USERINIT_DIR": str(init.parent)})
    assert RunCache(tmp_path, version="b").key(deck_with(header), tmp_path,
                                               environ={"SPICE_USERINIT_DIR": str(init.parent)}) != key
    init.write_text("set num_threads=2\n")
    assert RunCache(tmp_path, version="a").key(deck_with(header), tmp_path,
                                               environ={"SPICE_USERINIT_DIR": str(init.parent)}) != key


def test_key_follows_an_osdi_library_of_the_startup_file(tmp_path):
    library = tmp_path / "model.osdi"
    library.write_bytes(b"\x00\x01")
    write(tmp_path / "init" / ".spiceinit", f"osdi {library}\n")
    environ = {"SPICE_USERINIT_DIR": str(tmp_path / "init")}
    header = write(tmp_path / "header.spice", ".temp 25\n")
    key = RunCache(tmp_path, version="a").key(deck_with(header), tmp_path, environ=environ)
    library.write_bytes(b"\x00\x02")
    assert RunCache(tmp_path, version="a").key(deck_with(header), tmp_path, environ=environ) != key


@pytest.mark.parametrize("deck", [
    "* t\nv1 a 0 pwl file=wave.txt\n.end\n",
    "* t\n.control\nsource other.sp\n.endc\n.end\n",
    "* t\na1 [d] src\n.model src d_source input_file=codes.txt\n.end\n",
    "* t\n.control\nosdi model.osdi\n.endc\n.end\n",
], ids=["pwl-file", "source", "d-source", "osdi"])
def test_a_deck_that_reads_other_files_has_no_key(tmp_path, deck):
    with pytest.raises(CacheError):
        RunCache(tmp_path, version="a").key(deck, tmp_path, environ={})


def test_missing_or_looping_include_has_no_key(tmp_path):
    cache = RunCache(tmp_path, version="a")
    with pytest.raises(CacheError):
        cache.key(deck_with(tmp_path / "missing.spice"), tmp_path, environ={})
    looped = tmp_path / "loop.spice"
    looped.write_text(f'.include "{looped}"\n')
    with pytest.raises(CacheError):
        cache.key(deck_with(looped), tmp_path, environ={})


# -----------------------------------------------------------------------------
# Store and fetch
# -----------------------------------------------------------------------------

def test_store_then_fetch_copies_the_run_files(tmp_path):
    cache = RunCache(tmp_path / "cache", version="a")
    first = tmp_path / "first"
    write(first / "ring.log", "log text\n")
    write(first / "wave.txt", "time v(ckout)\n0 0\n")
    assert cache.fetch("k" * 64, tmp_path) is None
    cache.store("k" * 64, first, ["ring.log", "wave.txt"])
    second = tmp_path / "second"
    second.mkdir()
    assert cache.fetch("k" * 64, second) == str(first.resolve())
    assert (second / "wave.txt").read_text() == "time v(ckout)\n0 0\n"
    assert (second / runcache.ORIGIN).read_text().splitlines() == [str(first.resolve()), "k" * 64]


def test_an_entry_kept_stays_as_it_is(tmp_path):
    cache = RunCache(tmp_path / "cache", version="a")
    write(tmp_path / "one" / "run.log", "one\n")
    write(tmp_path / "two" / "run.log", "two\n")
    cache.store("k" * 64, tmp_path / "one", ["run.log"])
    cache.store("k" * 64, tmp_path / "two", ["run.log"])
    target = tmp_path / "three"
    target.mkdir()
    cache.fetch("k" * 64, target)
    assert (target / "run.log").read_text() == "one\n"


# -----------------------------------------------------------------------------
# Runs through ngspice
# -----------------------------------------------------------------------------

RC_DECK = """* rc step
.include "{header}"
v1 in 0 pulse(0 1 10p 1p 1p 1n 2n)
r1 in out {{rval}}
c1 out 0 1f
.control
tran 0.1p 20p
meas tran vout find v(out) at=13p
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_equal_decks_run_once_and_a_changed_one_runs_again(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("HOME", str(tmp_path))
    runs = []
    for name, rval in (("model", "1k"), ("loop", "1k"), ("other", "2k")):
        header = write(tmp_path / name / "header.spice", f"* corner of {name}\n.param rval={rval}\n")
        run = spicerun.Run(tmp_path, header, header, tmp_path / name, "tt", 0.7)
        folder = run.folder("rc")
        text = run.ngspice(folder, RC_DECK.format(header=header), "rc", reuse=True)
        runs.append((run, text))
    assert runs[0][0].reused == []
    assert [origin for _, origin in runs[1][0].reused] == [str((tmp_path / "model" / "rc").resolve())]
    assert runs[2][0].reused == []
    value = [float(line.split("=")[1]) for line in runs[1][1].splitlines() if line.startswith("vout")]
    other = [float(line.split("=")[1]) for line in runs[2][1].splitlines() if line.startswith("vout")]
    assert len(value) == 1 and len(other) == 1 and value[0] > other[0]


# -----------------------------------------------------------------------------
# Subcircuits that no instance uses
# -----------------------------------------------------------------------------

CELLS = """* cells
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends inv
.subckt ring y vdd vss
x1 y m vdd vss inv
x2 m n vdd vss inv
x3 n y vdd vss
+ inv
.ends ring
.subckt dtc in out vdd vss
Nd out in vss vss nmos_lvt l=20n nfin={fins}
.ends dtc
"""


def ring_key(tmp_path, cells):
    netlist = write(tmp_path / "cells.spice", cells)
    deck = f'* ring\n.include "{netlist}"\nxr y vdd 0 ring\nvdd vdd 0 0.7\n.tran 1p 1n\n.end\n'
    return RunCache(tmp_path, version="a").key(deck, tmp_path, environ={})


def test_a_subcircuit_that_no_instance_uses_leaves_the_key(tmp_path):
    key = ring_key(tmp_path, CELLS.replace("{fins}", "4"))
    assert ring_key(tmp_path, CELLS.replace("{fins}", "8")) == key
    assert ring_key(tmp_path, CELLS.replace("{fins}", "4").replace("pmos_lvt l=20n nfin=2",
                                                                   "pmos_lvt l=20n nfin=3")) != key
    assert ring_key(tmp_path, CELLS.replace("{fins}", "4").replace("+ inv", "+ dtc")) != key


@pytest.mark.parametrize("cells", [
    CELLS.replace(".ends ring\n", ""),
    CELLS + ".subckt inv a y\n.ends\n",
], ids=["no-ends", "twice"])
def test_a_garbled_netlist_has_no_key(tmp_path, cells):
    with pytest.raises(CacheError):
        ring_key(tmp_path, cells.replace("{fins}", "4"))


def test_the_search_path_leaves_the_key(tmp_path):
    header = write(tmp_path / "header.spice", ".temp 25\n")
    keys = []
    for root in ("/work/one", "/var/tmp/two"):
        init = write(tmp_path / root.strip("/").replace("/", "_") / ".spiceinit",
                     f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
        keys.append(RunCache(tmp_path, version="a").key(deck_with(header), tmp_path,
                                                         environ={"SPICE_USERINIT_DIR": str(init.parent)}))
    assert keys[0] == keys[1]
