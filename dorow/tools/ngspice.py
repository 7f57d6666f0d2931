"""ngspice: the single-section model library, one batch run, one interactive session, output parsing.

Every run is one single-threaded `ngspice -b` process in its own run folder; a Session is one
single-threaded `ngspice -p` process driven command by command. The models come
from a one-section copy of the kit's combined library written once into build/models/
(loads in 0.2 s instead of 4-5 s for the whole file, identical results).
"""
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from ..errors import NoKitError
from ..paths import BUILD, kit_file, tool

COMBINED_LIB = ("libs.tech", "combined", "sky130.lib.spice")
# What the kit's combined/spinit sets: BSIM compatibility for nf vs W, no model check at load.
KIT_SPINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
RESULT_TAG = "DOROW"      # lines the decks echo for parsing: "DOROW key value"


def model_lib(section):
    """build/models/sky130_<section>.spice: the kit's `.lib <section>` block, includes absolute.

    Use it as `.lib "<path>" <section>`.
    Written once, atomically (temp file + rename), so two processes asking at once both end
    up reading a complete file.
    """
    src = kit_file(*COMBINED_LIB)
    out = BUILD / "models" / f"sky130_{section}.spice"
    if out.is_file() and out.stat().st_mtime >= src.stat().st_mtime:
        return out
    text = src.read_text()
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$",
                  text, re.M | re.S)
    if not m:
        raise NoKitError(f"nokit: section {section!r} not found in {src}")
    base = src.parent

    def absolute(line):
        inc = re.match(r'^(\s*\.include\s+)"?([^"\s]+)"?\s*$', line, re.I)
        if not inc:
            return line
        path = Path(inc.group(2))
        if not path.is_absolute():
            path = (base / path).resolve()
        if not path.is_file():
            raise NoKitError(f"nokit: {path} (included by {src} section {section}) missing")
        return f'{inc.group(1)}"{path}"'

    body = "\n".join(absolute(line) for line in m.group(1).splitlines())
    header = f"* sky130 models, section {section}: a copy of {src} made by dorow (not committed)\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=out.name, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(f"{header}.lib {section}\n{body}\n.endl {section}\n")
    os.replace(tmp, out)
    return out


def run(deck_text, run_dir, name, timeout=None):
    """Run one deck with `ngspice -b` on one thread in run_dir; return stdout.

    The deck should end its .control block with `quit`. Raises RuntimeError with the tail of
    the log if ngspice fails or reports a fatal error.
    """
    exe = tool("ngspice")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from its working folder before parsing the deck.
    (run_dir / ".spiceinit").write_text(KIT_SPINIT + "set num_threads=1\n")
    deck = run_dir / f"{name}.cir"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", deck.name], cwd=run_dir, env=env, capture_output=True,
                          text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    # A failed .meas prints "Error: measure ..." and leaves its value empty (parsed as nan);
    # only errors that stop an analysis fail the run.
    fatal = FATAL.search(log)
    if proc.returncode != 0 or fatal:
        tail = "\n".join(log.splitlines()[-25:])
        raise RuntimeError(f"ngspice failed on {deck} (exit {proc.returncode}):\n{tail}")
    return proc.stdout


def results(stdout):
    """`DOROW key value` lines -> {key: float}; a value ngspice could not measure -> nan."""
    out = {}
    for line in stdout.splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0] == RESULT_TAG:
            try:
                out[parts[1]] = float(parts[2]) if len(parts) > 2 else math.nan
            except ValueError:
                out[parts[1]] = math.nan
    return out


def number(text):
    """A SPICE number with a scale suffix (5f, 1.2n, 3meg) -> float."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", str(text))
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
    suffix = m.group(2).lower()
    for s in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(s):
            return float(m.group(1)) * scale[s]
    return float(m.group(1))


def subckt(netlist_path):
    """(name, ports) of the first .subckt in a netlist (continuation lines joined)."""
    text = Path(netlist_path).read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.subckt[ \t]+(\S+)((?:[ \t]+[^\s=]+(?=\s|$))*)", text, re.M | re.I)
    if not m:
        raise ValueError(f"{netlist_path}: no .subckt line")
    return m.group(1), m.group(2).split()


# Errors that stop an analysis (a failed .meas only prints "Error: measure ..." and leaves its
# value empty, parsed as nan): the same list for a batch run and a session.
FATAL = re.compile(r"fatal error|Timestep too small|doAnalyses:|simulation\(s\) aborted|"
                   r"singular matrix|Unable to find definition", re.I)


class Session:
    """One interactive ngspice process (`ngspice -p`, pipe mode) on one thread: the deck (netlist
    only, no .control) is loaded once, models included; commands go to stdin and the reply of each
    batch is read from stdout up to a sentinel `echo` line (matched as a whole line: ngspice also
    echoes its prompt with the command text). For work that needs decisions between runs
    (bisection) in one process per cell and corner (R7).

        with Session(deck_text, run_dir, name) as s:
            s.send(["alter ...", "tran ..."])          # -> the reply text
            s.measure(["meas tran d ...", "echo DOROW d $&d"])   # -> {key: float}

    Every command and reply is logged to run_dir/<name>.log. A reply with a fatal error (as run()
    detects them) raises RuntimeError naming the deck and the log; so does ngspice exiting."""

    def __init__(self, deck_text, run_dir, name):
        self.run_dir = Path(run_dir)
        self.name = name
        self.deck_text = deck_text
        self.proc = None
        self.count = 0

    def __enter__(self):
        exe = tool("ngspice")
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / ".spiceinit").write_text(KIT_SPINIT + "set num_threads=1\n")
        self.deck = self.run_dir / f"{self.name}.cir"
        self.deck.write_text(self.deck_text)
        self.log_path = self.run_dir / f"{self.name}.log"
        self.log = self.log_path.open("w")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.proc = subprocess.Popen([exe, "-p", self.deck.name], cwd=self.run_dir, env=env, text=True, bufsize=1,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send([])          # the deck loaded (models parsed) before the first command
        return self

    def __exit__(self, *exc):
        self.close()
        return False

    def close(self):
        if self.proc is None:
            return
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        self.proc.wait()
        self.log.write(f"# ngspice exit {self.proc.returncode}\n")
        self.log.close()
        self.proc = None

    def send(self, commands):
        """Run `commands` (a list of lines); the reply text up to this batch's sentinel."""
        self.count += 1
        sentinel = f"DOROW_SENTINEL_{self.count}"
        self.log.write("".join(f"> {c}\n" for c in commands))
        self.proc.stdin.write("".join(f"{c}\n" for c in commands) + f"echo {sentinel}\n")
        self.proc.stdin.flush()
        reply = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.write("".join(reply))
                self.log.flush()
                tail = "".join(reply[-25:])
                raise RuntimeError(f"ngspice session {self.deck} ended (log {self.log_path}):\n{tail}")
            if line.rstrip("\r\n") == sentinel:
                break
            reply.append(line)
        text = "".join(reply)
        self.log.write(text)
        self.log.flush()
        if FATAL.search(text):
            tail = "\n".join(text.splitlines()[-25:])
            raise RuntimeError(f"ngspice failed in session {self.deck} (log {self.log_path}):\n{tail}")
        return text

    def measure(self, commands):
        """Run `commands`; {key: value} of the `DOROW key value` lines they echo (nan where unmeasured)."""
        return results(self.send(commands))
