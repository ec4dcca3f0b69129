"""The logic's trim table against the first loop's rule in tapro.presets."""

import re
from pathlib import Path

from tapro.presets import trim_code

RTL = Path(__file__).resolve().parents[1] / "rtl/tapro_ctrl.sv"
LIMIT = re.compile(r"if \(difference <= 10'd(\d+)\) return 3'd(\d)")
OTHERWISE = re.compile(r"else return 3'd(\d);")


def table():
    text = RTL.read_text()
    body = text[text.index("function automatic logic [2:0] trim_for"):text.index("endfunction")]
    limits = [(int(limit), int(code)) for limit, code in LIMIT.findall(body)]
    otherwise = OTHERWISE.findall(body)
    assert len(limits) == 7 and len(otherwise) == 1, "the trim table in the RTL could not be read"
    return limits, int(otherwise[0])


def rtl_code(difference):
    limits, otherwise = table()
    for limit, code in limits:
        if difference <= limit:
            return code
    return otherwise


def test_table_follows_the_rule_at_every_difference():
    for difference in range(1, 1024):
        assert rtl_code(difference) == trim_code(difference), difference


def test_centre_and_ends():
    assert rtl_code(46) == 4
    assert rtl_code(35) == 7 and rtl_code(36) == 6
    assert rtl_code(67) == 1 and rtl_code(68) == 0
