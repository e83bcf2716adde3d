import pytest

from ishphaselock import spice


def test_loop_capacitor_from_the_design_file():
    assert spice.C_LF == pytest.approx(0.975e-12)


@pytest.mark.parametrize("text, value", [
    (".param c_lf=0.975p\n", 0.975e-12),
    ("* note\n.param  c_lf = 2e-12\n", 2e-12),
    (".param c_lf=1.5n\n", 1.5e-9),
    (".param r_ref=11k\n.param c_lf=500f\n", 0.5e-12),
])
def test_design_param_known_values(tmp_path, text, value):
    path = tmp_path / "design.spice"
    path.write_text(text)
    assert spice.design_param("c_lf", path) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", ".param c_lf=\n", ".param c_lf=0.975pF2\n",
                                  "* .param c_lf=1p\n", ".param c_lfx=1p\n"])
def test_design_param_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "design.spice"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.design_param("c_lf", path)
