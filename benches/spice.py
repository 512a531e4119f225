"""ngspice start-up file, and one ngspice process in pipe mode that runs a transient in pieces."""
import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
FAILURES = ("error", "timestep too small", "no such command", "interrupted", "cannot")


class SpiceError(Exception):
    pass


def spiceinit():
    osdi = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


class Session:
    """ngspice on folder/name.sp in pipe mode; its output goes to folder/name.log.

    A transient runs in pieces: pause_at() stops it at a time, where values are read and
    sources altered; it is never run to its nominal end.
    """

    def __init__(self, folder, name):
        self.folder = pathlib.Path(folder)
        self.name = name
        self.said = 0
        self.started = False
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("option noinit")

    def command(self, text, paused=False):
        """Send commands, read until their end mark, and fail on any error that ngspice printed.

        A transient that pauses at a stop says that it was interrupted; that is expected
        only where paused is set.
        """
        self.said += 1
        mark = f"@@ end {self.said}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"{self.name}: ngspice has stopped, see {self.log.name}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise SpiceError(f"{self.name}: ngspice stopped before the end of its commands, see {self.log.name}")
        self.log.flush()
        expected = ("simulation interrupted",) if paused else ()
        failed = [line for line in lines
                  if any(sign in line.lower() for sign in FAILURES) and not any(e in line for e in expected)]
        if failed:
            raise SpiceError(f"{self.name}: ngspice failed ({failed[0].strip()}), see {self.log.name}")
        return lines

    def pause_at(self, when, tran):
        """Run the transient (tran's arguments) on to the first point past when."""
        # the stop time as ngspice reads it; the time read back may round to it exactly
        limit = float(f"{when:.9g}")
        self.command(f"delete all\nstop when time > {limit:.9g}")
        self.command("resume" if self.started else f"tran {tran}", paused=True)
        self.started = True
        reached = self.values(["time"])["time"]
        if reached < limit:
            raise SpiceError(f"{self.name}: the transient ended at {reached:g} s, before {limit:g} s")

    def values(self, vectors):
        """Last value of each vector."""
        said = ["let n_last = length(time)"]
        for index, vector in enumerate(vectors):
            said += [f"let v_last{index} = {vector}[n_last - 1]", f"echo @@ value {index} $&v_last{index}"]
        values = {}
        for line in self.command("\n".join(said)):
            parts = line.split()
            if len(parts) == 4 and parts[:2] == ["@@", "value"]:
                values[vectors[int(parts[2])]] = float(parts[3])
        if len(values) != len(vectors):
            raise SpiceError(f"{self.name}: could not read {', '.join(v for v in vectors if v not in values)}")
        return values

    def close(self):
        if self.process is None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        self.process.wait()
        self.log.close()
        self.process = None
