import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CYCLES = 100
SETTLED = 3  # first sample window, which a late output flop may shorten
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# Every case releases rst_n at 25 ns, between the first two rising edges (50 and 150 ns), and the
# chosen flop leaves reset one edge of each kind later (late) or earlier (early) than the rest.
BENCH = """`timescale 1ns / 1ps
module reset_release;
  logic clk = 1'b0, rst_n = 1'b0, line = 1'b0;
  wire rst_b, sel, shr, shs, az, xfer, cal, eq, valid, ready;
  wire [7:0] p;
  wire cmp = !(cal && p > 8'h5a);
  int which = 0;

  column_ctrl dut (.*);

  always #50 clk = ~clk;

  initial begin
    void'($value$plusargs("case=%d", which));
    #25;
    case (which)
{cases}
      default: rst_n = 1'b1;
    endcase
    #95 rst_n = 1'b1;
{releases}
    repeat ({cycles}) begin
      @(posedge clk);
      #10 $display("T %b%b%b%b%b%b%b%b%b%b %h", rst_b, sel, shr, shs, az, xfer, cal, eq, valid, ready, p);
      line = ready && !line;
    end
    $finish;
  end
endmodule
"""


class TraceError(Exception):
    pass


def flops(netlist):
    """Instance names of the flip-flops of a gate netlist, as Verilog references."""
    names = re.findall(r"^\s*sg13g2_df\w*\s+(\\\S+|\w+)\s*\(", netlist, re.M)
    if not names:
        raise TraceError("no flip-flop in the netlist")
    return [name + " " if name.startswith("\\") else name for name in names]


def bench(names):
    cases, releases = [], []
    for index, name in enumerate(names):
        pin = f"dut.{name}.RESET_B"
        cases.append(f"      {2 * index + 1}: begin rst_n = 1'b1; force {pin} = 1'b0; end")
        cases.append(f"      {2 * index + 2}: force {pin} = 1'b1;")
        releases.append(f"    release {pin};")
    return BENCH.format(cases="\n".join(cases), releases="\n".join(releases), cycles=CYCLES)


def trace(text):
    lines = [line.split(None, 1)[1].strip() for line in text.splitlines() if line.startswith("T ")]
    if len(lines) != CYCLES or any(re.fullmatch(r"[01]{10} [0-9a-f]{2}", line) is None for line in lines):
        raise TraceError(f"a trace of {len(lines)} cycles, not {CYCLES} of known levels")
    return lines


def classify(reference, observed):
    """'same' or 'late' (one cycle behind the reference) once SETTLED cycles have passed."""
    if len(reference) != len(observed) or len(reference) <= SETTLED:
        raise TraceError("traces of unequal or too short length")
    if observed[SETTLED:] == reference[SETTLED:]:
        return "same"
    if observed[SETTLED:] == reference[SETTLED - 1:-1]:
        return "late"
    return "broken"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="gate netlist of column_ctrl, for example 6_final.v")
    parser.add_argument("--work", default="build/flow/reset_release")
    arguments = parser.parse_args()
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)

    names = flops(Path(arguments.netlist).read_text())
    (work / "reset_release.sv").write_text(bench(names))
    simulation = work / "reset_release.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(work / "reset_release.sv"),
                    arguments.netlist, "build/logic/sg13g2_stdcell_nospecify.v", str(CELLS / "sg13g2_udp.v")],
                   check=True)

    def run(case):
        result = subprocess.run(["vvp", "-n", str(simulation), f"+case={case}"],
                                capture_output=True, text=True, check=True)
        return trace(result.stdout)

    reference = run(0)
    if not any(line[9] == "1" for line in reference):
        raise TraceError("ready never rises in the reference")
    counts = {"same": 0, "late": 0, "broken": 0}
    for index, name in enumerate(names):
        for offset, edge in ((1, "late"), (2, "early")):
            verdict = classify(reference, run(2 * index + offset))
            counts[verdict] += 1
            if verdict == "broken":
                print(f"broken: {name.strip()} released one edge {edge}")
    print(f"reset release: {2 * len(names)} cases, {counts['same']} same, "
          f"{counts['late']} one cycle late, {counts['broken']} broken")
    return 1 if counts["broken"] else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, subprocess.CalledProcessError, TraceError) as error:
        print(f"reset_release: {error}", file=sys.stderr)
        sys.exit(1)
