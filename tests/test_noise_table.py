"""ngspice noise table tests"""

import subprocess
from pathlib import Path

import pytest

from lacoil import noise_table

CASES = Path(__file__).resolve().parent / "cases"

# print all of the noise1 plot from a kit nfet_01v8 and resistors at 10 kHz, ngspice 45
KIT_PRINT = """\
frequency = 1.000000e+04
inoise_spectrum = 3.568813e-07
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8 = 4.887814e-07
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf = 4.883965e-07
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.id = 1.939062e-08
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.igb = 0.000000e+00
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.igd = 0.000000e+00
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.igs = 0.000000e+00
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.rbdb = 6.883116e-11
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.rbpb = 1.376623e-10
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.rbpd = 6.883117e-11
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.rbps = 6.883116e-11
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.rbsb = 6.883116e-11
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.rd = 7.418831e-12
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.rg = 0.000000e+00
onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.rs = 2.814615e-10
onoise_r.xcore.rload = 1.062323e-08
onoise_r.xcore.rload_1overf = 0.000000e+00
onoise_r.xcore.rload_thermal = 1.062323e-08
onoise_rext = 4.750854e-09
onoise_rext_1overf = 0.000000e+00
onoise_rext_thermal = 4.750854e-09
onoise_spectrum = 4.889199e-07
"""
KIT_MOS = "m.xcore.xm1.msky130_fd_pr__nfet_01v8"


def squared_text(text):
    lines = []
    for line in text.splitlines():
        name, value = line.split(" = ")
        if name != "frequency":
            value = f"{float(value) ** 2:.9e}"
        lines.append(f"{name} = {value}")
    return "\n".join(lines)


def test_kit_mos_folds_its_generators_into_one_device():
    table = noise_table.parse(KIT_PRINT)
    print(f"devices: {sorted(table.devices)}")
    assert sorted(table.devices) == sorted([KIT_MOS, "r.xcore.rload", "rext"])
    assert table.frequency_hz == 10e3
    assert table.devices[KIT_MOS] == pytest.approx(4.887814e-07 ** 2, rel=1e-6)
    assert sorted(table.generators["r.xcore.rload"]) == ["1overf", "thermal"]
    assert table.generators[KIT_MOS]["id"] == pytest.approx(1.939062e-08 ** 2, rel=1e-6)


def test_squared_output_reads_the_same():
    amplitude = noise_table.parse(KIT_PRINT)
    squared = noise_table.parse(squared_text(KIT_PRINT), squared=True)
    for device, v2 in amplitude.devices.items():
        assert squared.devices[device] == pytest.approx(v2, rel=1e-6)


def test_wrong_squared_flag_fails():
    with pytest.raises(ValueError, match="squared"):
        noise_table.parse(KIT_PRINT, squared=True)
    with pytest.raises(ValueError, match="squared"):
        noise_table.parse(squared_text(KIT_PRINT))


def test_ngspice_print_and_wrdata_agree(tmp_path):
    run = subprocess.run(["ngspice", "-b", str(CASES / "noise_format.sp")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120, check=True)
    printed = noise_table.parse(run.stdout)
    written = noise_table.read(tmp_path / "noise_format.txt")
    print(f"devices: {sorted(printed.devices)}")
    assert sorted(printed.devices) == ["m.xcore.m1", "r.xcore.rload", "rbias", "rext"]
    assert sorted(written.devices) == sorted(printed.devices)
    for device, v2 in printed.devices.items():
        assert written.devices[device] == pytest.approx(v2, rel=1e-5)
    assert written.output_v2_hz == pytest.approx(printed.output_v2_hz, rel=1e-5)


def test_group_refers_to_the_input_source():
    table = noise_table.parse(KIT_PRINT)
    sources = noise_table.group(table, {"drain": "m.*", "loads": ["r.xcore.*", "rext"]})
    gain2 = (4.889199e-07 / 3.568813e-07) ** 2
    print(f"sources: {sources}")
    assert sources["drain"] == pytest.approx(4.887814e-07 ** 2 / gain2, rel=1e-5)
    assert sources["loads"] == pytest.approx((1.062323e-08 ** 2 + 4.750854e-09 ** 2) / gain2, rel=1e-5)
    raw = noise_table.group(table, {"drain": "m.*"}, ignore=["r*"], input_referred=False)
    assert raw["drain"] == pytest.approx(4.887814e-07 ** 2, rel=1e-6)


def test_group_matches_without_regard_to_case():
    table = noise_table.parse(KIT_PRINT)
    sources = noise_table.group(table, {"drain": "M.XCORE.XM1.*"}, ignore="R*")
    assert sources["drain"] > 0


def test_group_unassigned_device_fails():
    table = noise_table.parse(KIT_PRINT)
    with pytest.raises(ValueError, match="rext"):
        noise_table.group(table, {"drain": "m.*", "load": "r.xcore.*"})


def test_group_device_in_two_sources_fails():
    table = noise_table.parse(KIT_PRINT)
    with pytest.raises(ValueError, match="matches sources"):
        noise_table.group(table, {"drain": "m.*", "all": "*"})


def test_group_source_without_device_fails():
    table = noise_table.parse(KIT_PRINT)
    with pytest.raises(ValueError, match="tail"):
        noise_table.group(table, {"drain": "m.*", "loads": "r*", "tail": "m.xtail.*"})


def test_device_line_cut_out_fails():
    text = "\n".join(line for line in KIT_PRINT.splitlines() if not line.startswith("onoise_rext"))
    with pytest.raises(ValueError, match="add up"):
        noise_table.parse(text)


def test_generator_line_cut_out_fails():
    text = "\n".join(line for line in KIT_PRINT.splitlines() if not line.endswith("1.939062e-08"))
    with pytest.raises(ValueError, match="generators"):
        noise_table.parse(text)


def test_two_analyses_in_one_text_fail():
    with pytest.raises(ValueError, match="twice"):
        noise_table.parse(KIT_PRINT + KIT_PRINT)


@pytest.mark.parametrize("garbled", [
    "",
    "no noise here\n",
    KIT_PRINT.replace("onoise_spectrum = 4.889199e-07", "onoise_spectrum = nan"),
    KIT_PRINT.replace("inoise_spectrum = 3.568813e-07\n", ""),
    KIT_PRINT.replace("onoise_rext = 4.750854e-09", "onoise_rext = -4.750854e-09"),
    "\n".join(line for line in KIT_PRINT.splitlines() if not line.startswith("onoise")),
])
def test_garbled_print_fails(garbled):
    with pytest.raises(ValueError):
        noise_table.parse(garbled)


@pytest.mark.parametrize("rows", [
    "frequency inoise_spectrum onoise_r1 onoise_spectrum\n",
    "frequency inoise_spectrum onoise_r1 onoise_spectrum\n1e4 1e-9 2e-9 2e-9\n2e4 1e-9 2e-9 2e-9\n",
    "frequency inoise_spectrum onoise_r1 onoise_spectrum\n1e4 1e-9 2e-9\n",
    "frequency inoise_spectrum onoise_r1 onoise_spectrum\n1e4 1e-9 x 2e-9\n",
])
def test_garbled_wrdata_fails(rows):
    with pytest.raises(ValueError):
        noise_table.parse(rows)


def test_short_wrdata_reads():
    table = noise_table.parse("frequency frequency inoise_spectrum onoise_r1 onoise_spectrum\n"
                              "1e4 1e4 1e-9 2e-9 2e-9\n")
    assert table.devices == {"r1": pytest.approx(4e-18)}
    assert table.gain2 == pytest.approx(4.0)
