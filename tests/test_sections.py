from filter import cascade, sections
from filter.coefficients import units_in_netlist


def test_committed_sections_are_what_the_generator_writes():
    assert sections.main(["--check"]) == 0


def test_each_section_file_holds_its_set(tmp_path):
    for name in cascade.ORDER:
        path = tmp_path / f"{name}.spice"
        path.write_text(sections.netlist(name))
        assert units_in_netlist(path) == cascade.SECTIONS[name]


def test_a_changed_section_is_caught(tmp_path, monkeypatch):
    monkeypatch.setattr(sections, "ROOT", tmp_path)
    (tmp_path / "cells").mkdir()
    for name in cascade.ORDER:
        (tmp_path / cascade.NETLISTS[name]).write_text(sections.netlist(name).replace("XCcdamp_3 ", "XCcdamp_3x "))
    assert sections.main(["--check"]) == 1
