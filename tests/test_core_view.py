# ldo_core view check tests

import os

import pytest

from ldo_measure.core import CORE_REDEFINED, ViewError, check_core_view, core_view

CASES = os.path.join(os.path.dirname(__file__), "cases")
LDO_DECK = "/project/spice/ldo.spice"
LOG_KEPT = f"Warning: redefinition of .subckt ldo_shifter, ignored\nWarning: {CORE_REDEFINED}\n"


def case(name):
    return os.path.join(CASES, name)


def deck(*includes):
    return "\n".join(["trim run", *(f".include {path}" for path in includes), ".end", ""])


def test_extracted_netlist_passes():
    print("view: signoff's extracted ldo_core, kept by ngspice ahead of spice/ldo.spice")
    netlist = case("core_extracted.spice")
    assert core_view(netlist) == "extracted"
    assert check_core_view(deck("header.spice", netlist, LDO_DECK), netlist, LOG_KEPT, "trim_nominal") == "extracted"


def test_schematic_netlist_passes():
    print("view: under --schematic the netlist's hierarchical ldo_core is the schematic view")
    netlist = case("core_schematic.spice")
    assert core_view(netlist) == "schematic"
    assert check_core_view(deck("header.spice", netlist, LDO_DECK), netlist, LOG_KEPT, "trim_nominal") == "schematic"


def test_block_deck_without_ldo_spice_passes():
    print("view: a block deck that includes only the netlist needs no redefinition line")
    netlist = case("core_extracted.spice")
    assert check_core_view(deck("header.spice", netlist), netlist, "", "driver") == "extracted"


def test_netlist_without_core_fails():
    print("view: a netlist with no ldo_core leaves the schematic of spice/ldo.spice")
    netlist = case("core_missing.spice")
    with pytest.raises(ViewError, match="0 definitions of ldo_core"):
        check_core_view(deck("header.spice", netlist, LDO_DECK), netlist, LOG_KEPT, "trim_nominal")


def test_mislabelled_core_fails():
    print("view: a core stated extracted that holds the schematic's blocks")
    with pytest.raises(ViewError, match="stated extracted but holds the schematic view"):
        core_view(case("core_mislabelled.spice"))


def test_missing_file_fails():
    print("view: a netlist that is not there")
    with pytest.raises(ViewError, match="cannot read"):
        core_view(case("no_such_netlist.spice"))


def test_silent_log_fails():
    print("view: a log without the redefinition line does not show which ldo_core ran")
    netlist = case("core_extracted.spice")
    with pytest.raises(ViewError, match="did not report"):
        check_core_view(deck("header.spice", netlist, LDO_DECK), netlist, "Warning: redefinition of .subckt ldo_pass, ignored\n",
                        "trim_nominal")


def test_wrong_order_fails():
    print("view: spice/ldo.spice ahead of the netlist would win")
    netlist = case("core_extracted.spice")
    with pytest.raises(ViewError, match="before"):
        check_core_view(deck("header.spice", LDO_DECK, netlist), netlist, LOG_KEPT, "trim_nominal")


def test_netlist_not_included_fails():
    print("view: a deck that never includes the netlist")
    netlist = case("core_extracted.spice")
    with pytest.raises(ViewError, match="does not include"):
        check_core_view(deck("header.spice", LDO_DECK), netlist, LOG_KEPT, "trim_nominal")
