"""Run the real-number model (model/) in Icarus on a ramp of VINP - VINN."""
import argparse
import collections
import math
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the testbench goes first so that its timescale covers the logic
SOURCES = [ROOT / "model/dawlatch_core_model.sv", ROOT / "model/dawlatch_model.sv",
           ROOT / "rtl/dawlatch_logic.sv"]
SLICES = range(-3, 4)
VCM = 0.6
HALF_PERIOD_NS = 2.0  # 250 MHz
WARMUP = 20  # clocks before the ramp, so that VALID is high on its first sample
TIMEOUT = 600

Params = collections.namedtuple("Params", "swing threshold t0 tau")


class ModelSimError(Exception):
    pass


class ParamsError(ModelSimError):
    pass


def read_params(path):
    """Read a model parameter file: 'swing <volts>' and 'slice <k> <threshold> <t0> <tau>'.

    Returns Params with lists of seven values, k = -3 .. 3.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"{path}: cannot read parameter file ({error.strerror})") from None
    swing = None
    slices = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        try:
            if fields[0] == "swing" and len(fields) == 2:
                value = float(fields[1])
                if not value > 0 or math.isinf(value):
                    raise ValueError
                swing = value
            elif fields[0] == "slice" and len(fields) == 5:
                k = int(fields[1])
                values = [float(x) for x in fields[2:]]
                if k not in SLICES or not all(map(math.isfinite, values)) or values[2] < 0:
                    raise ValueError
                if k in slices:
                    raise ParamsError(f"{where}: slice {k} given twice")
                slices[k] = values
            else:
                raise ValueError
        except ValueError:
            raise ParamsError(f"{where}: expected 'swing <volts>' above 0 or "
                              f"'slice <k -3..3> <threshold> <t0> <tau>', "
                              f"got {line.strip()[:60]!r}") from None
    if swing is None:
        raise ParamsError(f"{path}: no swing")
    missing = [k for k in SLICES if k not in slices]
    if missing:
        raise ParamsError(f"{path}: slices {missing} missing")
    return Params(swing, *([slices[k][i] for k in SLICES] for i in range(3)))


def write_params(path, threshold, t0, tau, swing):
    """Write a parameter file; threshold, t0 and tau are seven values each or one for all."""
    def seven(value):
        return list(value) if hasattr(value, "__len__") else [value] * 7
    lines = [f"swing {swing!r}"]
    for k, a, b, c in zip(SLICES, seven(threshold), seven(t0), seven(tau)):
        lines.append(f"slice {k} {a!r} {b!r} {c!r}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return pathlib.Path(path)


def simulate(testbench, params_path, folder, top="tb"):
    """Compile testbench (SV text, module top) with the model and run it; returns stdout."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{top}.sv"
    source.write_text(testbench)
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(source),
                               *map(str, SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise ModelSimError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    params = pathlib.Path(params_path).resolve()
    try:
        run = subprocess.run(["vvp", "-n", str(image), f"+dawlatch_params={params}"],
                             capture_output=True, text=True, cwd=folder, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelSimError(f"vvp ran over {TIMEOUT} s") from None
    output = run.stdout + run.stderr
    if run.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelSimError(f"vvp failed (exit {run.returncode}):\n{output}")
    return run.stdout


RAMP_BENCH = """\
`timescale 1ns / 1fs
module tb;
  localparam real Start = {start!r};
  localparam real Step = {step!r};
  localparam int Count = {count};
  localparam int Warmup = {warmup};
  localparam real Vcm = {vcm!r};
  localparam realtime Half = {half!r};

  real vinp, vinn, vin[Count], x;
  logic clk, rst_n, sleep;
  logic [6:0] therm, therm_n[Count];
  logic smpe, smp, valid;
  logic [2:0] code;
  int fd;

  dawlatch_model dut (.VINP(vinp), .VINN(vinn), .CLK(clk), .RST_N(rst_n), .SLEEP(sleep),
                      .THERM(therm), .SMPE(smpe), .SMP(smp), .CODE(code), .VALID(valid));

  // sample n is taken at the nth falling edge; its THERM is read before the next rising
  // edge, its CODE and VALID at the falling edge of sample n + 2
  initial begin
    fd = $fopen("{data}", "w");
    $fwrite(fd, "# vin therm0 therm1 therm2 therm3 therm4 therm5 therm6 code valid\\n");
    clk = 0;
    rst_n = 1;
    sleep = 0;
    #(Half / 4) rst_n = 0;
    #(Half / 4) rst_n = 1;
    #(Half / 2);
    for (int n = -Warmup; n < Count + 2; n++) begin
      if (n >= 1 && n <= Count) therm_n[n-1] = therm;
      x = Start + Step * (n < 0 ? 0 : n >= Count ? Count - 1 : n);
      vinp = Vcm + x / 2;
      vinn = Vcm - x / 2;
      clk = 1;
      #(Half) clk = 0;
      if (n >= 0 && n < Count) vin[n] = vinp - vinn;
      if (n >= 2)
        $fwrite(fd, "%.10e %b %b %b %b %b %b %b %0d %b\\n", vin[n-2],
                therm_n[n-2][0], therm_n[n-2][1], therm_n[n-2][2], therm_n[n-2][3],
                therm_n[n-2][4], therm_n[n-2][5], therm_n[n-2][6], code, valid);
      #(Half);
    end
    $fclose(fd);
    $finish;
  end
endmodule
"""


def ramp(params_path, folder, start=-0.5, stop=0.5, step=5e-5):
    """Run the model on a ramp from start to stop (volts, VINP - VINN), one sample a clock.

    Writes folder/ramp.dat, one line a sample: input at the sampling edge, THERM[0] to
    THERM[6] after the decision, CODE and VALID for that sample. Returns its path.
    """
    if not step > 0 or not stop > start:
        raise ModelSimError(f"ramp needs step > 0 and stop > start, got {start}, {stop}, {step}")
    params_path = pathlib.Path(params_path)
    read_params(params_path)
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    folder = pathlib.Path(folder).resolve()
    data = folder / "ramp.dat"
    if data.exists():
        data.unlink()
    bench = RAMP_BENCH.format(start=float(start), step=float(step), count=count,
                              warmup=WARMUP, vcm=VCM, half=HALF_PERIOD_NS, data=data)
    simulate(bench, params_path, folder)
    if not data.is_file():
        raise ModelSimError(f"{data}: the model wrote no data file")
    lines = sum(1 for line in data.read_text().splitlines() if not line.startswith("#"))
    if lines != count:
        raise ModelSimError(f"{data}: {lines} samples, expected {count}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("out", help="data file to write")
    parser.add_argument("--start", type=float, default=-0.5)
    parser.add_argument("--stop", type=float, default=0.5)
    parser.add_argument("--step", type=float, default=5e-5)
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="modelsim_") as folder:
            data = ramp(args.params, folder, args.start, args.stop, args.step)
            shutil.copyfile(data, args.out)
    except ModelSimError as error:
        print(f"modelsim: {error}", file=sys.stderr)
        return 1
    print(f"modelsim: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
