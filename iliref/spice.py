import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from iliref.trim import TRIM_BITS

SUPPLY_RAMP = "10u"
# Every corner settles within 1% by 13 us of the ramp's start, and the 17 reads of the
# drift grid at 150 us on a 0.1 us step gave the same VREF to 0.1 uV (design notes, Drift read).
READ_STEP = "0.2u"
RETRY_STEP = "0.05u"
READ_STOP = "50u"
SETTLE_CHECK = "40u"
SETTLE_LIMIT_MV = 0.5  # largest move of VREF between the settle check and the read
KIT = "ihp-sg13g2"
TOP_CELL_FILE = Path("cells") / "iliref.sp"

_TOP_CELL = re.compile(r"^\s*\.subckt\s+iliref\s", re.IGNORECASE | re.MULTILINE)
_VALUE = re.compile(r"^\s*(read|settle)_(\d+)\s*=\s*(\S+)")
_PROBE = re.compile(r"^\s*probe_(\w+?)_(\d+)\s*=\s*(\S+)")
_DONE = re.compile(r"^\s*reads_done\s*=\s*(\S+)")
_STALL = re.compile(r"timestep too small", re.IGNORECASE)
_TROUBLE = re.compile(r"error|timestep too small|aborted|failed|fatal|singular", re.IGNORECASE)


# ERRORS
class BenchError(Exception):
    pass


class SimulationError(BenchError):
    def __init__(self, message, log_text=""):
        super().__init__(message)
        self.log_text = log_text


class LogError(BenchError):
    pass


@dataclass(frozen=True)
class Read:
    code: int
    temp_c: float
    vdd: float


# ENVIRONMENT
@dataclass(frozen=True)
class Bench:
    work_dir: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp_c: float
    after_macro: tuple = ()  # bench elements placed after the macro in every deck

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [
            key
            for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
            if not environ.get(key)
        ]
        if missing:
            raise BenchError("not set: " + ", ".join(missing))

        header = Path(environ["SIGNOFF_HEADER"])
        netlist = Path(environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is not a file")
        try:
            vdd = float(environ["SIGNOFF_VDD"])
            temp_c = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise BenchError(f"bad corner supply or temperature: {error}") from None

        work_dir = Path(environ["SIGNOFF_DIR"])
        work_dir.mkdir(parents=True, exist_ok=True)
        return cls(
            work_dir=work_dir.resolve(),
            header=header.resolve(),
            netlist=netlist.resolve(),
            corner=environ.get("SIGNOFF_CORNER", ""),
            vdd=vdd,
            temp_c=temp_c,
        )

    def includes(self, root=None):
        # The netlist holds the leaf blocks only, so the top cell comes from the project.
        includes = [self.header, self.netlist]
        if _TOP_CELL.search(self.netlist.read_text(errors="replace")):
            return includes
        top = (Path.cwd() if root is None else Path(root)) / TOP_CELL_FILE
        if not top.is_file() or not _TOP_CELL.search(top.read_text(errors="replace")):
            raise BenchError(f"no .subckt iliref in {self.netlist} or {top}")
        return includes + [top.resolve()]


# DECK
def trim_levels(code, vdd):
    if not 0 <= code < 2**TRIM_BITS:
        raise ValueError(f"code {code} is outside 0..{2**TRIM_BITS - 1}")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(TRIM_BITS)]


def _ramp(level):
    return f"[ 0 0 {SUPPLY_RAMP} {level:.6g} ]"


def _probe_name(net):
    return net.lower().replace(".", "_")


def read_deck(reads, includes, title, step=READ_STEP, probes=(), after_macro=()):
    """Deck reading VREF, and any probed nets (vdd, xdut.a), at the end of a power-up
    transient for each read."""
    if not reads:
        raise ValueError("a deck needs at least one read")
    lines = [f"* {title}"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [
        ".options method=gear reltol=1e-4 noinit",
        "",
        "* SUPPLY AND PINS",
        f"VSUPPLY SUPPLY 0 PWL(0 0 {SUPPLY_RAMP} 0)",
        "RSUPPLY SUPPLY VDD 10",
        "CSUPPLY VDD VSS 10p",
        "VGROUND VSS 0 0",
    ]
    for bit in range(TRIM_BITS):
        lines += [
            f"VTRIM{bit} TRIMSOURCE{bit} 0 PWL(0 0 {SUPPLY_RAMP} 0)",
            f"RTRIM{bit} TRIMSOURCE{bit} TRIM{bit} 1k",
        ]
    lines += [
        "CLOAD VREF VSS 1p",
        "Xdut VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 iliref",
        *after_macro,
        ".save v(vref)" + "".join(f" v({net})" for net in probes),
        "",
        ".control",
        "set num_threads=1",
    ]

    # The sources are written at zero and set by alter, so every deck holds the
    # same circuit and a mismatch sample draws the same devices in each run.
    for index, read in enumerate(reads):
        lines += [
            "",
            f"* READ {index}",
            f"option temp={read.temp_c:g}",
            f"alter @vsupply[pwl] = {_ramp(read.vdd)}",
        ]
        for bit, level in enumerate(trim_levels(read.code, read.vdd)):
            lines.append(f"alter @vtrim{bit}[pwl] = {_ramp(level)}")
        lines += [
            f"tran {step} {READ_STOP}",
            f"meas tran settle_{index} find v(vref) at={SETTLE_CHECK}",
            f"meas tran read_{index} find v(vref) at={READ_STOP}",
        ]
        lines += [
            f"meas tran probe_{_probe_name(net)}_{index} find v({net}) at={READ_STOP}" for net in probes
        ]
    lines += ["", f'echo "reads_done = {len(reads)}"', ".endc", ".end", ""]
    return "\n".join(lines)


# RUN
def _spiceinit(work_dir, environ):
    root = environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    source = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"no {source}")
    shutil.copyfile(source, Path(work_dir) / ".spiceinit")


def run_ngspice(deck_text, work_dir, name):
    work_dir = Path(work_dir)
    deck = work_dir / f"{name}.sp"
    log = work_dir / f"{name}.log"
    deck.write_text(deck_text)
    # The kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK.
    environ = dict(os.environ, PDK=KIT)
    _spiceinit(work_dir, environ)

    with open(log, "w") as handle:
        completed = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=work_dir,
            stdout=handle,
            stderr=subprocess.STDOUT,
            env=environ,
        )
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        raise SimulationError(f"ngspice exited with {completed.returncode}, see {log}", text)
    return text


# PARSE
def check_log(log_text):
    """Fail on any line where ngspice reports an error, a stop or a failed step."""
    trouble = [line.strip() for line in log_text.splitlines() if _TROUBLE.search(line)]
    if trouble:
        raise SimulationError("ngspice reported: " + " | ".join(trouble[:3]))


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise LogError(f"{what} is not finite: {text!r}")
    return value


def parse_reads(log_text, count):
    """VREF of each read, in volts, from the log of a read_deck run."""
    check_log(log_text)

    values = {}
    done = None
    for line in log_text.splitlines():
        match = _VALUE.match(line)
        if match:
            kind, index, text = match.group(1), int(match.group(2)), match.group(3)
            key = (kind, index)
            if key in values:
                raise LogError(f"{kind}_{index} printed twice")
            if index >= count:
                raise LogError(f"{kind}_{index} is beyond the {count} reads of the deck")
            values[key] = number(text, f"{kind}_{index}")
            continue
        match = _DONE.match(line)
        if match:
            done = match.group(1)

    if done != str(count):
        raise LogError(f"the run did not finish its {count} reads")
    readings = []
    for index in range(count):
        for kind in ("settle", "read"):
            if (kind, index) not in values:
                raise LogError(f"no {kind}_{index} in the log")
        drift_mv = 1000 * abs(values[("read", index)] - values[("settle", index)])
        if drift_mv > SETTLE_LIMIT_MV:
            raise SimulationError(
                f"read {index} still moves {drift_mv:.3f} mV between {SETTLE_CHECK} and {READ_STOP}"
            )
        readings.append(values[("read", index)])
    return readings


def parse_probes(log_text, count, probes):
    """Volts of each probed net for each read, as {net: [values]}."""
    by_name = {_probe_name(net): net for net in probes}
    values = {}
    for line in log_text.splitlines():
        match = _PROBE.match(line)
        if not match:
            continue
        name, index = match.group(1).lower(), int(match.group(2))
        if name not in by_name or index >= count:
            raise LogError(f"unexpected probe_{name}_{index} in the log")
        if (name, index) in values:
            raise LogError(f"probe_{name}_{index} printed twice")
        values[(name, index)] = number(match.group(3), f"probe_{name}_{index}")
    missing = [f"probe_{name}_{index}" for name in by_name for index in range(count) if (name, index) not in values]
    if missing:
        raise LogError("not in the log: " + ", ".join(missing[:4]))
    return {net: [values[(name, index)] for index in range(count)] for name, net in by_name.items()}


def measure(bench, reads, name, root=None, runner=None, probes=()):
    """VREF in mV for each read, from one ngspice run, and with probes also the probed
    nets in volts."""
    runner = run_ngspice if runner is None else runner
    probes = tuple(net.lower() for net in probes)
    includes = bench.includes(root)
    title = f"iliref {name} reads"
    # ngspice can stop with 'timestep too small' on an edge of the start-up, and then it may
    # also exit with an error. Such a batch is run once more on a finer step, with the same
    # circuit and so the same mismatch draw; a second stop is an error.
    try:
        deck = read_deck(reads, includes, title, probes=probes, after_macro=bench.after_macro)
        log_text = runner(deck, bench.work_dir, name)
    except SimulationError as error:
        if not _STALL.search(error.log_text):
            raise
        log_text = error.log_text
    if _STALL.search(log_text):
        deck = read_deck(reads, includes, title, step=RETRY_STEP, probes=probes, after_macro=bench.after_macro)
        log_text = runner(deck, bench.work_dir, f"{name}_retry")
    vref_mv = [1000 * value for value in parse_reads(log_text, len(reads))]
    if not probes:
        return vref_mv
    return vref_mv, parse_probes(log_text, len(reads), probes)


class Reader:
    """Trim reader: each call is one batch, run as one ngspice deck."""

    def __init__(self, bench, temp_c, vdd, name):
        self.bench = bench
        self.temp_c = temp_c
        self.vdd = vdd
        self.name = name
        self.batches = 0

    def __call__(self, codes):
        self.batches += 1
        reads = [Read(code, self.temp_c, self.vdd) for code in codes]
        return self.measure(reads, f"{self.name}_{self.batches}")

    def measure(self, reads, name):
        return measure(self.bench, reads, name)
