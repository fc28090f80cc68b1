import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import overstress  # noqa: E402
from session import Session  # noqa: E402
from test_benches import bench, kit, spiceinit  # noqa: E402,F401

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Three devices with drain and gate on one node: a thin-oxide NMOS over its 1.6 V limit, one under it,
# and a thick-oxide NMOS at its 3.3 V rating, which is above the model's 3 V.
DEVICES = """vover over 0 DC 1.7
vunder under 0 DC 1.5
vthick thick 0 DC 3.3
xover over over 0 0 sg13_lv_nmos w=1u l=0.13u
xunder under under 0 0 sg13_lv_nmos w=1u l=0.13u
xthick thick thick 0 0 sg13_hv_nmos w=1u l=0.6u
"""


def header(folder, swsoa=".param swsoa=1\n"):
    models = kit() / "models"
    text = (f"* tt\n.lib {models / 'cornerMOSlv.lib'} mos_tt\n.lib {models / 'cornerMOShv.lib'} mos_tt\n"
            f".temp 27\n{swsoa}")
    path = folder / "header.spice"
    path.write_text(text)
    return path


def deck(path):
    return f'* SOA test\n.include "{path}"\n{DEVICES}.end\n'


def line(device, quantity, value, limit, model="sg13_lv_nmos"):
    return f"OSDI(debug) n.xdut.{device}.n{model}: PSP103VA: {quantity}={value} has exceeded {quantity}_max={limit}\n"


def solved(device, quantity, value, limit, model="sg13_lv_nmos"):
    """A warning as a converged Newton solve prints it, at its last two evaluations."""
    return line(device, quantity, value, limit, model) + line(device, quantity, value + 0.002, limit, model)


# Through ngspice

def test_session_sorts_the_deck(spiceinit, tmp_path):
    with Session(tmp_path / "run", deck(header(tmp_path)), "soa") as session:
        answer = session.answer(["op"])
    found = session.overstress.found()
    assert list(found.lv) == ["xover"]
    assert found.lv["xover"]["Vds"] == (pytest.approx(1.7), 1.6)
    assert list(found.hv) == ["xthick"]
    assert found.hv["xthick"]["Vds"] == (pytest.approx(3.3), 3.0)
    assert found.models == {"xover": "sg13_lv_nmos", "xthick": "sg13_hv_nmos"}

    # tallied lines stay out of the answer, and the log holds each device and quantity once
    assert "OSDI" not in answer
    log = (tmp_path / "run" / "soa.log").read_text()
    assert log.count("n.xover.nsg13_lv_nmos: PSP103VA: Vds=") == 1
    assert "SOA warnings tallied" in log


def test_batch_output_gives_the_same(spiceinit, tmp_path):
    path = tmp_path / "soa.sp"
    path.write_text(deck(header(tmp_path)).replace(".end", ".control\nop\n.endc\n.end"))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    found = overstress.scan(result.stdout + result.stderr)
    assert list(found.lv) == ["xover"]
    assert list(found.hv) == ["xthick"]


def test_no_warning_without_swsoa(spiceinit, tmp_path):
    with Session(tmp_path / "run", deck(header(tmp_path, swsoa="")), "soa") as session:
        session.answer(["op"])
    found = session.overstress.found()
    assert not found.lv and not found.hv


def test_report_prints_the_figure_and_lists_hv(spiceinit, tmp_path, monkeypatch, capsys):
    path = header(tmp_path)
    monkeypatch.setenv("SIGNOFF_SWSOA", "1.0")
    with Session(tmp_path / "run", deck(path), "soa") as session:
        session.answer(["op"])
    overstress.report("test", [session], path, tmp_path / "run")
    printed = capsys.readouterr()
    assert FIGURE.findall(printed.out) == [("lv_overstress", "1")]
    assert "test: lv xover (sg13_lv_nmos): " in printed.out
    assert "test: hv xthick (sg13_hv_nmos): " in printed.err
    assert "xunder" not in printed.out + printed.err


def test_report_fails_on_a_session_closed_before_its_check(spiceinit, tmp_path, monkeypatch):
    # SOA checking asked for only after the run, so the warnings were never measured at accepted points
    path = header(tmp_path)
    with Session(tmp_path / "run", deck(path), "soa") as session:
        session.answer(["op"])
    monkeypatch.setenv("SIGNOFF_SWSOA", "1")
    with pytest.raises(SystemExit, match="before its SOA warnings were measured"):
        overstress.report("test", [session], path, tmp_path / "run")


# A device whose node never passes 1.5 V, handed in with a warning at 1.9 V as a rejected iterate would raise it
RAMP = """vstep in 0 PULSE(0 1.5 1n 10p 10p 5n 20n)
rseries in mid 10
cload mid 0 1p
xramp mid mid 0 0 sg13_lv_nmos w=1u l=0.13u
"""


def test_accepted_points_drop_a_warning_the_waveform_never_reaches(spiceinit, tmp_path, monkeypatch):
    path = header(tmp_path)
    monkeypatch.setenv("SIGNOFF_SWSOA", "1")
    warned = overstress.Found(lv={"xramp": {"Vds": (1.9, 1.6)}, "xover": {"Vds": (1.7, 1.6)}},
                              models={"xramp": "sg13_lv_nmos", "xover": "sg13_lv_nmos"})
    text = f'* SOA ramp\n.include "{path}"\n{DEVICES}{RAMP}.end\n'
    with Session(tmp_path / "ramp", text, "ramp") as session:
        session.answer(["tran 0.1n 5n"])
        found = overstress.accepted(session, warned)
    assert list(found.lv) == ["xover"]
    assert found.lv["xover"]["Vds"] == (pytest.approx(1.7, abs=1e-6), 1.6)


def test_accepted_points_fail_without_a_solved_plot(spiceinit, tmp_path, monkeypatch):
    path = header(tmp_path)
    warned = overstress.Found(lv={"xover": {"Vds": (1.7, 1.6)}}, models={"xover": "sg13_lv_nmos"})
    with Session(tmp_path / "none", deck(path), "none") as session:
        with pytest.raises(overstress.OverstressError, match="no solved plot"):
            overstress.accepted(session, warned)


LISTING = """   12 : n.xdut.x201.nsg13_lv_nmos xdut.q xdut.so 0 0 xdut.x201:sg13g2_lv_nmos_psp w= 5e-07
   13 : n.xdut.x116.nsg13_lv_pmos xdut.q xdut.so vddlv vddlv xdut.x116:sg13g2_lv_pmos_psp w= 5e-07
   14 : .model xdut.x201:sg13g2_lv_nmos_psp psp103va type=+1 vgs_max=1.6
"""


@pytest.mark.parametrize("devices", [["xdut.x201", "xdut.x116"], ["xdut.x116", "xdut.x201"]])
def test_terminals_from_the_listing(devices):
    found = overstress.terminals(LISTING, set(devices))
    assert found == {"xdut.x201": {"d": "xdut.q", "g": "xdut.so", "s": "0", "b": "0"},
                     "xdut.x116": {"d": "xdut.q", "g": "xdut.so", "s": "vddlv", "b": "vddlv"}}


@pytest.mark.parametrize("listing", [LISTING.replace("n.xdut.x116", "n.xdut.x117"), "", "garbled\n"])
def test_terminals_fail_for_a_device_not_listed(listing):
    with pytest.raises(overstress.OverstressError, match="no terminals"):
        overstress.terminals(listing, {"xdut.x116"})


def test_report_is_silent_without_swsoa(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_SWSOA", raising=False)
    assert overstress.report("test", [], tmp_path / "absent.spice", tmp_path) is None
    assert capsys.readouterr() == ("", "")


# Output text

@pytest.mark.parametrize("order", ["first", "second"])
def test_two_devices_in_either_order(order):
    first = [solved("xm1", "Vds", 1.7, 1.6), solved("xm1", "Vds", 1.9, 1.6), solved("xm1", "Vgs", -1.65, 1.6)]
    second = [solved("xm2", "Vgb", 2.0, 1.6, "sg13_lv_pmos"), solved("xm2", "Vgb", 1.8, 1.6, "sg13_lv_pmos")]
    text = "".join(first + second if order == "first" else second + first)
    found = overstress.scan("Doing analysis at TEMP = 125\n" + text + "No. of Data Rows : 1\n")
    assert sorted(found.lv) == ["xdut.xm1", "xdut.xm2"]
    assert found.lv["xdut.xm1"] == {"Vds": (1.902, 1.6), "Vgs": (-1.648, 1.6)}
    assert found.lv["xdut.xm2"] == {"Vgb": (2.002, 1.6)}
    assert not found.hv


def test_a_lone_iterate_is_not_counted():
    text = (solved("xm1", "Vds", 1.7, 1.6) + line("xm2", "Vgd", 3.171, 1.6) + line("xm1", "Vds", 2.5, 1.6)
            + line("xm2", "Vgd", 1.85, 1.6))
    tally = overstress.Tally()
    for each in text.splitlines():
        tally.take(each)
    assert tally.found().lv == {"xdut.xm1": {"Vds": (pytest.approx(1.702), 1.6)}}
    assert tally.unconfirmed == 4


def test_abandoned_iterates_are_dropped():
    # as ngspice -p prints an operating point that needs gmin stepping, then the transient from it
    text = ("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" + solved("xm1", "Vgs", 1.4e10, 1.6)
            + "Warning: singular matrix:  check node xdut.xc4_sob\n\nNote: Starting dynamic gmin stepping\n"
            + solved("xm2", "Vds", 9.8, 1.6) + "Note: Dynamic gmin stepping completed\n"
            + solved("xm3", "Vgd", -2.03, 1.6))
    tally = overstress.Tally()
    for each in text.splitlines():
        tally.take(each)
    assert list(tally.found().lv) == ["xdut.xm3"]
    assert (tally.count, tally.dropped, tally.unconfirmed) == (6, 3, 2)


def test_an_earlier_analysis_is_kept():
    text = ("Doing analysis at TEMP = 27\n" + solved("xm1", "Vds", 1.7, 1.6) + "Doing analysis at TEMP = 27\n"
            + solved("xm2", "Vds", 5.0, 1.6) + "Note: Starting true gmin stepping\n"
            + "Note: True gmin stepping completed\n")
    assert list(overstress.scan(text).lv) == ["xdut.xm1"]


def test_resistor_warnings_pass():
    text = (line("x4", "Vdb", 1.62607, 1.6, "sg13_hv_nmos")
            + "OSDI(debug) n.xdut.x130.nr1: WARNING: Irb current density is greater than specified by jmax\n"
            + line("x4", "Vdb", 1.62607, 1.6, "sg13_hv_nmos"))
    found = overstress.scan(text)
    assert not found.lv
    assert found.hv == {"xdut.x4": {"Vdb": (1.62607, 1.6)}}


@pytest.mark.parametrize("text", [
    "OSDI(debug) n.xdut.xm1.nsg13_lv_nmos: PSP103VA: Vds=1.7 has exc\n",
    "OSDI(debug) n.xdut.xm1.nsg13_lv_nmos: PSP103VA: Vds= has exceeded Vds_max=1.6\n",
    "OSDI(debug) n.xdut.xm1.nsg13_lv_nmos: PSP103VA: Vds=1.7 has exceeded Vgs_max=1.6\n",
    "OSDI(debug) n.xdut.xm1.nsg13_lv_nmos: PSP103VA: Vxy=1.7 has exceeded Vxy_max=1.6\n",
    "OSDI(debug) n.xdut.xm1.nsg13_lv_nmos: PSP103VA: Vds=1.7OSDI(debug) n.xdut.xm2.nsg13_lv_nmos: PSP103VA\n",
    "n.xdut.xm1.nsg13_lv_nmos: PSP103VA: Vds=1.7 has exceeded Vds_max=1.6\n",
    "OSDI(debug) n.xdut.xm1.nsg13_lv_nmos: PSP103VA: Vds=1.5 has exceeded Vds_max=1.6\n",
    "OSDI(debug) n.xdut.xm1.nsg13_lv_nmos: PSP103VA: Vds=nan has exceeded Vds_max=1.6\n",
    "OSDI(debug) n.xdut.xm1.nsg13_lv_nmos: WARNING: something else\n",
    line("xm1", "Vds", 1.7, 1.6, "sg13_lv_nfet"),
    line("xm1", "Vds", 1.7, 1.6, "rsil"),
], ids=["cut short", "no value", "other limit", "unknown quantity", "two in one", "no prefix", "under its limit",
        "nan", "other message", "unknown model", "not a MOS"])
def test_garbled_warning_fails(text):
    with pytest.raises(overstress.OverstressError):
        overstress.scan(line("xm9", "Vds", 1.7, 1.6) + text)

    # fed line by line, as a session does, it fails only when asked for the result
    tally = overstress.Tally()
    for each in text.splitlines():
        tally.take(each)
    with pytest.raises(overstress.OverstressError):
        tally.found()


# Header

@pytest.mark.parametrize("case", ["empty", "missing", "no swsoa", "swsoa 0", "before the models", "expression"])
def test_header_without_swsoa_fails(tmp_path, case):
    path = header(tmp_path)
    lines = path.read_text()
    if case == "empty":
        path.write_text("")
    elif case == "missing":
        path = tmp_path / "absent.spice"
    elif case == "no swsoa":
        path.write_text(lines.replace(".param swsoa=1\n", ""))
    elif case == "swsoa 0":
        path.write_text(lines.replace("swsoa=1", "swsoa=0"))
    elif case == "before the models":
        path.write_text(".param swsoa=1\n" + lines.replace(".param swsoa=1\n", ""))
    else:
        path.write_text(lines.replace("swsoa=1", "swsoa={one}"))
    with pytest.raises(overstress.OverstressError):
        overstress.check_header(path)


def test_header_takes_signoffs_form(tmp_path):
    path = header(tmp_path, swsoa=".param vdd=1.32\n.param vddhv=3.3\n.param swsoa=1.0\n")
    overstress.check_header(path)


@pytest.mark.parametrize("name", ["loop", "rowdrv", "sldrv"])
@pytest.mark.parametrize("case, reason", [
    ("header without swsoa", "no .param swsoa=1"),
    ("empty header", "loads no model library"),
    ("missing header", "does not exist"),
    ("garbled swsoa", "SIGNOFF_SWSOA is"),
])
def test_bench_refuses_soa_without_the_header(tmp_path, name, case, reason):
    run = tmp_path / "run"
    run.mkdir()
    path = header(tmp_path, swsoa=".param vdd=1.32\n.param vddhv=3.3\n")
    if case == "empty header":
        path.write_text("")
    elif case == "missing header":
        path = tmp_path / "absent.spice"
    settings = {"SIGNOFF_NETLIST": ROOT / "netlists" / "otp_bitcell.spice", "SIGNOFF_HEADER": path,
                "SIGNOFF_DIR": run, "SIGNOFF_VDD": "1.32", "SIGNOFF_VDDHV": "3.3",
                "SIGNOFF_SWSOA": "yes" if case == "garbled swsoa" else "1.0"}
    result = bench(name, **settings)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert result.stderr.startswith(f"{name}.py: ")
    assert reason in result.stderr


def test_probe_passes_a_header_that_sets_swsoa(spiceinit, tmp_path):
    overstress.probe(header(tmp_path), tmp_path / "probe")


def test_probe_refuses_a_setting_that_does_not_hold(spiceinit, tmp_path):
    # the header's own lines are right, but a file that it includes later sets SWSOA back to 0
    reset = tmp_path / "reset.spice"
    reset.write_text(".param swsoa=0\n")
    path = header(tmp_path)
    path.write_text(path.read_text() + f'.include "{reset}"\n')
    overstress.check_header(path)
    with pytest.raises(overstress.OverstressError, match="raised no SOA warning"):
        overstress.probe(path, tmp_path / "probe")
