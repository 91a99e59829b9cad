# ==============================================================================
# test_macro_offset.py - capacitor tables of the macro offset bench
# ==============================================================================

import pytest

import macro_offset

TABLE = """ Capacitor: Fixed capacitor
     device c.xdut.xa.c1  c.xdut.xa.c2
      model             cmim_core             cmim_core
capacitance            4.6255e-14            3.8656e-13
"""


def test_capacitances_of_a_show_table():
    assert macro_offset.capacitances(TABLE) == {"c.xdut.xa.c1": "4.6255e-14", "c.xdut.xa.c2": "3.8656e-13"}


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        macro_offset.capacitances(TABLE.replace("3.8656e-13", ""))
