# Noise group script tests

from script_run import run_script

GROUPS = ["--group", "load=^x1[.]xvga[.]", "--group", "degen=^x1[.]xdcoc[.]xrdg[.]"]


def run(*arguments, signoff_dir=None):
    return run_script("noise_parts.py", *arguments, signoff_dir=signoff_dir, convert=float)


def write_raw(path, vectors):
    # Write one frequency point as the simulator's ASCII raw file does
    names = list(vectors)
    lines = [
        "Title: * noise test",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        "No. Points: 1",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, name in enumerate(names):
        prefix = " 0" if index == 0 else ""
        lines.append(f"{prefix}\t{vectors[name]:.15e}")
    path.write_text("\n".join(lines) + "\n")
    return path


# Gain of 10, two load resistors of 30 and 40 nV/rtHz at the output
BASE = {
    "frequency": 1e7,
    "inoise_spectrum": 3e-9,
    "onoise_spectrum": 3e-8,
    "onoise_r.x1.xvga.xrlp.rsky130_fd_pr__res_generic_po": 30e-9,
    "onoise_r.x1.xvga.xrlp.rsky130_fd_pr__res_generic_po_thermal": 30e-9,
    "onoise_r.x1.xvga.xrlp.rsky130_fd_pr__res_generic_po_1overf": 1e-12,
    "onoise_r.x1.xvga.x3.rsky130_fd_pr__res_generic_po": 40e-9,
    "onoise_r.x1.xdcoc.xrdg.rsky130_fd_pr__res_generic_po": 20e-9,
    "onoise.m.x1.xvga.xm1.msky130_fd_pr__nfet_01v8_lvt": 50e-9,
}


def test_groups_sum_in_power_and_refer_to_the_input(tmp_path):
    result, figures = run(write_raw(tmp_path / "noise.raw", BASE), *GROUPS)
    assert result.returncode == 0, result.stderr
    assert abs(figures["load_nv"] - 5.0) < 1e-6
    assert abs(figures["degen_nv"] - 2.0) < 1e-6


def test_gain_divides_not_multiplies(tmp_path):
    vectors = dict(BASE, onoise_spectrum=6e-8)
    result, figures = run(write_raw(tmp_path / "noise.raw", vectors), *GROUPS)
    assert result.returncode == 0, result.stderr
    assert abs(figures["load_nv"] - 2.5) < 1e-6


def test_group_with_no_resistor_fails(tmp_path):
    path = write_raw(tmp_path / "noise.raw", BASE)
    result, figures = run(path, "--group", "post=^x1[.]xpost[.]")
    assert result.returncode == 1
    assert figures == {}


def test_missing_and_garbled_inputs_fail(tmp_path):
    good = write_raw(tmp_path / "good.raw", BASE).read_text()
    cases = {
        "absent": None,
        "text value": good.replace("3.000000000000000e-08", "nan value", 1),
        "short values": good.rsplit("\n", 2)[0] + "\n",
        "two points": good.replace("No. Points: 1", "No. Points: 2"),
        "no output noise": good.replace("onoise_spectrum", "onoise_total"),
        "empty": "",
    }
    for name, text in cases.items():
        path = tmp_path / f"case.raw"
        if text is None:
            path = tmp_path / "absent.raw"
        else:
            path.write_text(text)
        result, figures = run(path, *GROUPS)
        assert result.returncode == 1, name
        assert figures == {}, name


def test_malformed_group_fails(tmp_path):
    path = write_raw(tmp_path / "noise.raw", BASE)
    for group in ("load", "=^x1", "load="):
        result, figures = run(path, "--group", group)
        assert result.returncode == 1, group
        assert figures == {}, group
