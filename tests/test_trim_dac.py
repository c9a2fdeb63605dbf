import pytest

from tools.trim_dac import corrections, dac_figures


def outputs(offset, step, slope):
    # G1 output at zero input for code c is slope * (offset + (c - 127.5) * step)
    def y(code, vin=0.0):
        return slope * (vin + offset + (code - 127.5) * step)
    return dict(xlow=-1e-3, xhigh=1e-3, y128low=y(128, -1e-3), y128high=y(128, 1e-3),
                y0=y(0), y127=y(127), y255=y(255))


def test_known_dac():
    figures = dac_figures(corrections(**outputs(offset=300e-6, step=88e-6, slope=-5.0)))
    assert figures["step_uv"] == pytest.approx(88.0, rel=1e-9)
    assert figures["carry_uv"] == pytest.approx(88.0, rel=1e-9)
    assert figures["span_mv"] == pytest.approx(127.5 * 0.088, rel=1e-9)
    assert figures["zero_uv"] == pytest.approx(300.0, rel=1e-9)


def test_reversed_dac_gives_negative_span():
    figures = dac_figures(corrections(**outputs(offset=0.0, step=-88e-6, slope=5.0)))
    assert figures["span_mv"] < 0
    assert figures["step_uv"] == pytest.approx(-88.0, rel=1e-9)


def test_span_is_the_smaller_side():
    correction = {0: -10e-3, 127: 0.0, 128: 0.0, 255: 12e-3}
    assert dac_figures(correction)["span_mv"] == pytest.approx(10.0)
    correction = {0: -12e-3, 127: 0.0, 128: 0.0, 255: 10e-3}
    assert dac_figures(correction)["span_mv"] == pytest.approx(10.0)


def test_flat_output_fails():
    values = outputs(offset=0.0, step=88e-6, slope=5.0)
    values["y128high"] = values["y128low"]
    with pytest.raises(ValueError):
        corrections(**values)
