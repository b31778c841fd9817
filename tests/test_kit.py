import pytest

from dunstrobe import kit

LIBRARY = """.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.162
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g PM_INVx1_ASAP7_75t_R%A
.ends

.subckt PM_INVx1_ASAP7_75t_R%A vss 1 2 3
r1 1 2 10.3 $w=1e-08 $layer=M1
r2 1 3 10.3
.ends

.subckt NAND2x1_ASAP7_75t_R VSS VDD A B Y
.ends
"""


def test_devices_renamed_and_helpers_pulled(tmp_path):
    path = tmp_path / "lib.sp"
    path.write_text(LIBRARY)
    text = kit.cells(["INVx1_ASAP7_75t_R"], path)
    assert "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3" in text
    assert "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3" in text
    assert ".subckt PM_INVx1_ASAP7_75t_R_A vss 1 2 3" in text
    assert "$" not in text and "%" not in text and "W=" not in text
    assert "NAND2x1" not in text


def test_unknown_cell_raises(tmp_path):
    path = tmp_path / "lib.sp"
    path.write_text(LIBRARY)
    with pytest.raises(KeyError):
        kit.cells(["nokit_INV"], path)


def test_floor_raises_only_tiny_resistors(tmp_path):
    path = tmp_path / "lib.sp"
    path.write_text(LIBRARY.replace("r2 1 3 10.3", "r2 1 3 1e-05"))
    text = kit.cells(["INVx1_ASAP7_75t_R"], path, floor=1e-3)
    assert "r2 1 3 0.001" in text
    assert "r1 1 2 10.3" in text
    assert "r2 1 3 1e-05" in kit.cells(["INVx1_ASAP7_75t_R"], path)


def test_bench_cells_carry_the_shunt(tmp_path):
    path = tmp_path / "lib.sp"
    path.write_text(LIBRARY.replace("r2 1 3 10.3", "r2 1 3 1e-05"))
    text = kit.bench_cells(["INVx1_ASAP7_75t_R"], path)
    assert text.startswith(".options rshunt=1e+09\n")
    assert "r2 1 3 0.001" in text


@pytest.mark.spice
def test_flop_reaches_operating_point(tmp_path):
    from dunstrobe import spice
    from dunstrobe.corner import Corner
    corner = Corner("ff", folder=tmp_path)
    deck = "\n".join([
        "flop start", corner.header, kit.bench_cells(["DFFHQNx1_ASAP7_75t_R"]),
        f"Vsupply vdd 0 {corner.vdd}",
        f"Vclock clock 0 pulse(0 {corner.vdd} 100p 20p 20p 230p 500p)",
        f"Vdata data_source 0 pulse(0 {corner.vdd} 300p 20p 20p 480p 1000p)",
        "Rdata data_source data 100",
        "Xflop 0 vdd clock data qn DFFHQNx1_ASAP7_75t_R",
        ".control", "tran 1p 1.05n", "meas tran early find v(qn) at=0.5n", "meas tran late find v(qn) at=1.0n",
        "echo dunstrobe_run_complete", ".endc", ".end"]) + "\n"
    log = spice.run(deck, tmp_path, "flop")
    levels = spice.measures(log, ["early", "late"])
    assert levels["early"] > 0.9 * corner.vdd
    assert levels["late"] < 0.1 * corner.vdd
