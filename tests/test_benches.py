import numpy as np
import pytest

from drive_couple.benches import figure_line


@pytest.mark.parametrize("value, text", [
    (0.123456789, "0.123457"),
    (1234567.0, "1.23457e+06"),
    (2.0, "2"),
    (np.float64(-0.5), "-0.5"),
    (np.float32(0.25), "0.25"),
    (3, "3"),
    (1234567, "1234567"),  # a count keeps every digit
    (np.int64(-1), "-1"),
])
def test_figure_line(value, text):
    assert figure_line("name", value) == f"name = {text}"
