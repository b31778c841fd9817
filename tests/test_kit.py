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
