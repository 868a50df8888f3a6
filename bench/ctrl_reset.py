#!/usr/bin/env python3
"""Reset test of lanta_ctrl in Icarus: counts the output bits that are x or z around reset."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

MODULE = "lanta_ctrl"
CLOCK = "CLK_REF"
RESET = "RST_N"
HALF_PERIOD_NS = 5
RESET_CYCLES = 4
RELEASED_CYCLES = 8

PORT_ITEM = re.compile(
    r"^(?:(input|output)\s+(?:logic\s+|wire\s+)?)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([A-Za-z_]\w*)$"
)


class ResetError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_ports(text, module=MODULE):
    """(direction, width, name) of every port of an ANSI module header."""
    text = strip_comments(text)
    found = re.search(rf"\bmodule\s+{module}\b", text)
    if not found:
        raise ResetError(f"module {module} not found")
    body = text[found.end():]

    # skip the parameter list, then take the port list up to its closing parenthesis
    body = body.lstrip()
    if body.startswith("#"):
        depth = 0
        for index, char in enumerate(body):
            if char == "(":
                depth += 1
            elif char == ")":
                depth -= 1
                if depth == 0:
                    body = body[index + 1:]
                    break
        else:
            raise ResetError("unterminated parameter list")
    opening = body.find("(")
    closing = body.find(")", opening)
    if opening < 0 or closing < 0:
        raise ResetError("no port list")

    ports = []
    direction = None
    for item in body[opening + 1:closing].split(","):
        item = " ".join(item.split())
        if not item:
            continue
        match = PORT_ITEM.match(item)
        if not match:
            raise ResetError(f"unparsed port declaration: {item}")
        if match.group(1):
            direction = match.group(1)
            width = 1
            if match.group(2) is not None:
                width = abs(int(match.group(2)) - int(match.group(3))) + 1
        elif direction is None:
            raise ResetError(f"port without a direction: {item}")
        ports.append((direction, width, match.group(4)))

    names = [name for _, _, name in ports]
    for needed in (CLOCK, RESET):
        if needed not in names:
            raise ResetError(f"port {needed} missing")
    if not any(direction == "output" for direction, _, _ in ports):
        raise ResetError("no outputs")
    return ports


def testbench(ports):
    """Every input held at 0, the clock running and RST_N asserted, then released."""
    lines = ["`timescale 1ns / 1ps", "", "module ctrl_reset_tb;", ""]
    for direction, width, name in ports:
        vector = f"[{width - 1}:0] " if width > 1 else ""
        if name in (CLOCK, RESET):
            lines.append(f"  logic {name};")
        elif direction == "input":
            lines.append(f"  logic {vector}{name} = '0;")
        else:
            lines.append(f"  wire [{width - 1}:0] {name};")
            lines.append(f"  logic [{width - 1}:0] unknown_{name} = '0;")

    connections = ",\n".join(f"    .{name}({name})" for _, _, name in ports)
    lines += ["", f"  {MODULE} dut (", connections, "  );", ""]

    lines += [
        f"  initial {CLOCK} = 1'b0;",
        f"  always #{HALF_PERIOD_NS} {CLOCK} = ~{CLOCK};",
        "",
        "  task automatic sample();",
    ]
    for direction, width, name in ports:
        if direction == "output":
            lines.append(f"    for (int i = 0; i < {width}; i++)")
            lines.append(f"      if ({name}[i] !== 1'b0 && {name}[i] !== 1'b1) unknown_{name}[i] = 1'b1;")
    lines += ["  endtask", ""]

    # RST_N starts unknown and falls 1 ns in, as at power-up, so the asynchronous clear sees an edge
    lines += [
        "  initial begin",
        f"    #1 {RESET} = 1'b0;",
        "    #1 sample();",
        f"    repeat ({RESET_CYCLES}) @(negedge {CLOCK}) sample();",
        f"    #1 {RESET} = 1'b1;",
        f"    repeat ({RELEASED_CYCLES}) @(negedge {CLOCK}) sample();",
    ]
    for direction, width, name in ports:
        if direction == "output":
            lines.append(f'    $display("port {name} {width} %0d", $countones(unknown_{name}));')
    lines += ['    $display("reset test end");', "    $finish;", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def count_unknown(log, ports):
    """Sum of the unknown bits over the outputs; every output must be reported exactly once."""
    outputs = {name: width for direction, width, name in ports if direction == "output"}
    counts = {}
    ended = False
    for line in log.splitlines():
        if not line.startswith("port ") and line.strip() != "reset test end":
            continue
        if line.strip() == "reset test end":
            ended = True
            continue
        fields = line.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise ResetError(f"unparsed line: {line}")
        name, width, unknown = fields[1], int(fields[2]), int(fields[3])
        if name not in outputs or outputs[name] != width or name in counts:
            raise ResetError(f"unexpected report: {line}")
        if unknown > width:
            raise ResetError(f"more unknown bits than the port has: {line}")
        counts[name] = unknown
    if not ended:
        raise ResetError("simulation did not reach the end of the test")
    missing = sorted(set(outputs) - set(counts))
    if missing:
        raise ResetError("outputs not reported: " + " ".join(missing))
    return sum(counts.values()), {name: count for name, count in counts.items() if count}


def run(rtl, work):
    with open(rtl) as handle:
        ports = parse_ports(handle.read())

    bench = os.path.join(work, "ctrl_reset_tb.sv")
    binary = os.path.join(work, "ctrl_reset_tb.vvp")
    with open(bench, "w") as handle:
        handle.write(testbench(ports))
    if os.path.exists(binary):
        os.remove(binary)

    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, bench, rtl],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not os.path.exists(binary):
        raise ResetError("iverilog failed:\n" + compiled.stdout + compiled.stderr)

    simulated = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, timeout=120)
    if simulated.returncode != 0:
        raise ResetError("vvp failed:\n" + simulated.stdout + simulated.stderr)
    return count_unknown(simulated.stdout, ports)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    parser.add_argument("--rtl", default=os.path.join(root, "rtl", "lanta_ctrl.sv"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)

    try:
        if options.work:
            os.makedirs(options.work, exist_ok=True)
            total, ports = run(options.rtl, options.work)
        else:
            with tempfile.TemporaryDirectory() as work:
                total, ports = run(options.rtl, work)
    except (OSError, ResetError, subprocess.TimeoutExpired) as error:
        print(f"ctrl_reset: {error}", file=sys.stderr)
        return 1

    for name, count in sorted(ports.items()):
        print(f"unknown bits in {name}: {count}")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
