import pytest

from iliref import kit_header

# Made-up corner files in the kit's layout, two parameters a block
MOS_LIB = """* made-up MOS lv corners
.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo = 1.0
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_tt_stat
  .param sg13g2_lv_nmos_vfbo_norm = 1.0
  .param sg13g2_lv_pmos_ctl_norm  = 1.9570
  .include sg13g2_moslv_stat.lib
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt_stat
"""
RES_LIB = """* made-up resistor corners
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
.include resistors_mod.lib
.ENDL res_typ

.LIB res_typ_stat
  .param rsh_rppd_norm= 260.0
  .param res_area_norm= 1.0
.include resistors_stat.lib
.include resistors_mod.lib
.ENDL res_typ_stat
"""
STAT_INCLUDES = (
    "sg13g2_moslv_stat.lib",
    "sg13g2_moslv_mismatch.lib",
    "sg13g2_moslv_mod_mismatch.lib",
    "resistors_stat.lib",
    "resistors_mod_mismatch.lib",
)


@pytest.fixture
def models(tmp_path):
    (tmp_path / "cornerMOSlv.lib").write_text(MOS_LIB)
    (tmp_path / "cornerRES.lib").write_text(RES_LIB)
    return tmp_path


def mismatch_header(models, mos="mos_tt_mismatch", res="res_typ_mismatch", seed=True):
    lines = [
        "* tt sample 3",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        ".option seed=3 method=gear reltol=1e-4" if seed else ".option method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
    ]
    return "\n".join(lines) + "\n"


# STATISTICAL HEADER
def test_statistical_lines_once_and_the_rest_kept(models):
    header = mismatch_header(models)
    text = kit_header.statistical_header(header)
    lines = text.splitlines()
    for name in STAT_INCLUDES:
        assert sum(line.endswith(f'/{name}"') for line in lines) == 1
    for param in ("sg13g2_lv_nmos_vfbo_norm", "sg13g2_lv_pmos_ctl_norm", "rsh_rppd_norm", "res_area_norm"):
        assert sum(param in line for line in lines) == 1
    assert not any("cornerMOSlv.lib" in line or "cornerRES.lib" in line for line in lines)
    kept = [line for line in header.splitlines() if "cornerMOSlv" not in line and "cornerRES" not in line]
    assert [line for line in lines if line in kept] == kept
    # the blocks' own includes of the corner models are not taken
    assert not any(line.strip().endswith("sg13g2_moslv_mod.lib") for line in lines)
    assert not any(line.strip().endswith('/resistors_mod.lib"') for line in lines)


@pytest.mark.parametrize("drop", ["cornerMOSlv.lib", "cornerRES.lib"])
def test_header_without_a_corner_line_fails(models, drop):
    header = "\n".join(line for line in mismatch_header(models).splitlines() if drop not in line)
    with pytest.raises(kit_header.HeaderError):
        kit_header.statistical_header(header)


def test_header_without_a_seed_fails(models):
    with pytest.raises(kit_header.HeaderError):
        kit_header.statistical_header(mismatch_header(models, seed=False))


@pytest.mark.parametrize("mos,res", [("mos_ss_mismatch", "res_typ_mismatch"), ("mos_tt", "res_typ"), ("mos_tt_mismatch", "res_wcs_mismatch")])
def test_header_off_the_typical_mismatch_corner_fails(models, mos, res):
    with pytest.raises(kit_header.HeaderError):
        kit_header.statistical_header(mismatch_header(models, mos, res))


def test_missing_kit_block_fails(models):
    (models / "cornerRES.lib").write_text(RES_LIB.replace("res_typ_stat", "res_nokit"))
    with pytest.raises(kit_header.HeaderError):
        kit_header.statistical_header(mismatch_header(models))


# SHEET HEADER
def test_sheet_header_sets_the_sheet(models):
    header = mismatch_header(models, "mos_ss", "res_bcs").replace("cap_typ_mismatch", "cap_typ")
    header = header.replace("cornerMOShv.lib mos_tt_mismatch", "cornerMOShv.lib mos_tt")
    lines = kit_header.sheet_header(header, 273.3305).splitlines()
    assert f".lib {models}/cornerMOSlv.lib mos_tt" in lines
    assert sum("rsh_rppd" in line for line in lines) == 1
    assert ".param rsh_rppd  = 273.330500" in lines
    assert ".param rsh_rhigh = 1360" in lines
    assert sum(line.endswith('/resistors_mod.lib"') for line in lines) == 1
    assert ".param vdd=1.2" in lines and ".temp 27" in lines


def test_sheet_header_refuses_mismatch(models):
    with pytest.raises(kit_header.HeaderError):
        kit_header.sheet_header(mismatch_header(models), 260.0)


def test_sheet_header_without_resistor_line_fails(models):
    header = "\n".join(
        line.replace("_mismatch", "") for line in mismatch_header(models).splitlines() if "cornerRES" not in line
    )
    with pytest.raises(kit_header.HeaderError):
        kit_header.sheet_header(header, 260.0)
