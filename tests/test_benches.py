import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# benches that write the top level out, and the nets they rename to break or meter it
WRITTEN_OUT = {
    "dc.sp": {"vg_wake": "vg"},
    "loop.sp": {"fb_div": "fb", "fb_ea": "fb"},
}


def elements(lines):
    found = {}
    for line in lines:
        words = line.lower().split()
        if words and words[0][0] in "xc" and not words[0].startswith(("xprobe", "cinject")):
            found[words[0]] = words[1:]
    return found


def top_level():
    text = (ROOT / "netlist" / "jaldo.spice").read_text()
    body = re.search(r"^\.subckt jaldo .*?$(.*?)^\.ends", text, re.S | re.M)
    assert body, "netlist/jaldo.spice has no subckt jaldo"
    return elements(body.group(1).splitlines())


@pytest.mark.parametrize("deck", sorted(WRITTEN_OUT))
def test_written_out_top_level_matches_the_netlist(deck):
    renames = WRITTEN_OUT[deck]
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    copied = {name: [renames.get(word, word) for word in words] for name, words in elements(lines).items()}
    assert copied == top_level()


def test_a_changed_netlist_is_seen():
    text = (ROOT / "benches" / "dc.sp").read_text()
    lines = re.sub(r"^cvg vg vss \S+", "cvg vg vss 123f", text, flags=re.M).splitlines()
    assert lines != text.splitlines()
    copied = {name: [WRITTEN_OUT["dc.sp"].get(word, word) for word in words] for name, words in elements(lines).items()}
    assert copied != top_level()


# the ea bench's saturation probes copy the amplifier's transistors, one probe each

def sizes(model, width, length, fingers):
    return (model.removeprefix("sky130_fd_pr__"), float(width), float(length), int(fingers))


def test_ea_probes_have_the_amplifiers_sizes():
    schematic = (ROOT / "xschem" / "jaldo_ea.sch").read_text()
    devices = sorted(sizes(model, width, length, fingers) for width, length, fingers, model in
                     re.findall(r"name=M\d+ W=(\S+) L=(\S+) nf=(\d+) mult=1 model=(\S+)", schematic))
    bench = (ROOT / "benches" / "ea.sp").read_text()
    probes = sorted(sizes(model, width, length, fingers) for model, length, width, fingers in
                    re.findall(r"^xprobe\d+ (?:\S+ ){4}(\S+) L=(\S+) W=(\S+) nf=(\d+)$", bench, re.M))
    assert len(devices) == 12
    assert probes == devices


# benches on the range pins take the range's output level for nodesets and resistive loads

def pinned_decks():
    return sorted(path.name for path in (ROOT / "benches").glob("*.sp") if ".include pins.sp" in path.read_text())


def test_the_range_level_is_defined_once():
    assert len(re.findall(r"^\.param vout_nominal=", (ROOT / "benches" / "pins.sp").read_text(), re.M)) == 1
    assert {"dc.sp", "ea.sp", "iq.sp", "line.sp", "loop.sp", "psrr.sp", "step.sp", "wake.sp"} <= set(pinned_decks())


@pytest.mark.parametrize("deck", pinned_decks())
def test_nodesets_follow_the_range(deck):
    for line in re.findall(r"^\.nodeset .*$", (ROOT / "benches" / deck).read_text(), re.M):
        assert "v(vout)={vout_nominal}" in line, line


@pytest.mark.parametrize("deck", pinned_decks())
def test_output_load_resistors_follow_the_range(deck):
    text = (ROOT / "benches" / deck).read_text()
    for value in re.findall(r"^r\S* vout vss (.*)$", text, re.M):
        name = re.fullmatch(r"\{(\w+)\}", value.strip())
        defined = name and re.search(rf"^\.param {name[1]}=\{{vout_nominal / ", text, re.M)
        assert re.fullmatch(r"\{vout_nominal / \S+\}", value.strip()) or defined, value
