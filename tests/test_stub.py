import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "rtl" / "insband_macro.v"
SCHEMATIC = ROOT / "ip" / "insband_macro.sp"


def module_ports(text, name="insband_macro"):
    """(direction, port) in order from an ANSI-style module header."""
    header = re.search(rf"\bmodule\s+{name}\s*\((.*?)\)\s*;", text, re.DOTALL)
    if not header:
        raise ValueError(f"no module {name}")
    ports = []
    for entry in header.group(1).split(","):
        fields = re.sub(r"//.*", "", entry).split()
        if len(fields) < 2 or fields[0] not in ("input", "output", "inout"):
            raise ValueError(f"port {entry.strip()!r} has no direction")
        ports.append((fields[0], fields[-1]))
    return ports


def subckt_ports(text, name="insband_macro"):
    line = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not line:
        raise ValueError(f"no .subckt {name}")
    return [field for field in line.group(1).split() if "=" not in field]


def test_stub_ports_follow_the_schematic():
    ports = module_ports(STUB.read_text())
    assert [port for _, port in ports] == subckt_ports(SCHEMATIC.read_text())
    assert dict((port, direction) for direction, port in ports) == {
        "lg": "inout", "s": "inout", "d": "inout", "rfout": "inout", "band": "input", "ft": "input",
        "iref": "inout", "vdd": "inout", "vss": "inout"}


def test_stub_has_no_behaviour():
    body = STUB.read_text().split(");", 1)[1]
    assert re.fullmatch(r"\s*endmodule\s*", body)


def test_stub_parses(tmp_path):
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog -sv {STUB}"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["iverilog", "-o", str(tmp_path / "stub.vvp"), str(STUB)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr


def test_port_readers_refuse():
    with pytest.raises(ValueError, match="no module"):
        module_ports("module other (inout wire a);\nendmodule\n")
    with pytest.raises(ValueError, match="no direction"):
        module_ports("module insband_macro (lg, s);\nendmodule\n")
    with pytest.raises(ValueError, match="no .subckt"):
        subckt_ports(".subckt other a b\n.ends\n")
    swapped = STUB.read_text().replace("inout wire lg,\n  inout wire s,", "inout wire s,\n  inout wire lg,")
    assert [port for _, port in module_ports(swapped)] != subckt_ports(SCHEMATIC.read_text())
