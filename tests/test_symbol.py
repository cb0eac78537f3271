import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def symbol_pins(text):
    pins = []
    for name in re.findall(r"^B 5 [^{]*\{name=(\S+)", text, flags=re.M):
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if bus:
            base, first, last = bus.group(1), int(bus.group(2)), int(bus.group(3))
            step = 1 if last >= first else -1
            pins += [f"{base}{i}" for i in range(first, last + step, step)]
        else:
            pins.append(name)
    return [pin.lower() for pin in pins]


def subckt_ports(text, name):
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(f".subckt {name} "):
            words = line.split()[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word.lower() for word in words]
    raise AssertionError(f"no subcircuit {name}")


def test_symbol_pins_follow_the_netlist():
    pins = symbol_pins((ROOT / "xschem" / "homrail.sym").read_text())
    ports = subckt_ports((ROOT / "spice" / "homrail.spice").read_text(), "homrail")
    assert pins == ports


def test_bus_expands_in_written_order():
    text = "B 5 0 0 1 1 {name=COUNT[0:2] dir=out}\nB 5 0 0 1 1 {name=Q[1:0] dir=out}\n"
    assert symbol_pins(text) == ["count0", "count1", "count2", "q1", "q0"]
