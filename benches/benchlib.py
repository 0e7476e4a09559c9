# ---------------------------------------------------------------------------
# benchlib.py          corner, ngspice runs and drivers of the benches
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
import threading

ROOT       = os.getcwd()
TOP        = os.path.join(ROOT, "analog/ikadro.sp")
RING       = os.path.join(ROOT, "benches/ring.sp")

BAND_BITS  = 7
FINE_BITS  = 8
BANDS      = 1 << BAND_BITS
FINE_MAX   = (1 << FINE_BITS) - 1
FINE_MID   = 1 << (FINE_BITS - 1)

RAMP       = 20e-12          # supply ramp and enable edges
DONE_MARK  = "bench_run_complete"

# KLU, a shunt on every node and looser absolute tolerances, because the
# default solver stalls on the kit cells' capacitor-only nets
SOLVER     = ".option klu rshunt=1e10 abstol=1e-10 vntol=1e-5 method=trap"

CPU_SECONDS = []             # every ngspice run, failed ones too
THREAD_RUNS = threading.local()


class SimulationError(RuntimeError):
    pass


class Collapse(SimulationError):
    """A run that stopped on a collapsed time step."""


# ---------------------------------------------------------------------------
# Corner environment
# ---------------------------------------------------------------------------

def corner():
    env = os.environ
    header = env["SIGNOFF_HEADER"]
    vdd = env.get("SIGNOFF_VDD")
    if vdd is None:
        with open(header) as handle:
            found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.M)
        if not found:
            raise SimulationError("no supply in the corner header")
        vdd = found.group(1)
    return {
        "name":    env.get("SIGNOFF_CORNER", "tt"),
        "vdd":     float(vdd),
        "header":  header,
        "netlist": env["SIGNOFF_NETLIST"],
        "dir":     env["SIGNOFF_DIR"],
    }


def write_spiceinit(workdir):
    """Decks of one folder run side by side, and an ngspice that starts
    while another run truncates .spiceinit loads no models, so the file is
    replaced whole and only when it changes."""
    pdk = os.environ["PDK_ROOT"]
    text = f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
    path = os.path.join(workdir, ".spiceinit")
    if os.path.exists(path):
        with open(path) as handle:
            if handle.read() == text:
                return
    fd, scratch = tempfile.mkstemp(dir=workdir, prefix=".spiceinit.")
    with os.fdopen(fd, "w") as handle:
        handle.write(text)
    os.replace(scratch, path)


def cpu_total():
    return sum(CPU_SECONDS)


def thread_cpu():
    """CPU time of the runs that this thread has waited for."""
    return sum(getattr(THREAD_RUNS, "seconds", []))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def start(workdir, name, text):
    write_spiceinit(workdir)
    with open(os.path.join(workdir, name + ".sp"), "w") as handle:
        handle.write(text)
    log = open(os.path.join(workdir, name + ".log"), "w")
    progress = open(os.path.join(workdir, name + ".err"), "w")
    process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=workdir,
                               stdout=log, stderr=progress)
    log.close()
    progress.close()
    return process


def finish(workdir, name, process):
    """Waits for one run and returns its log. The run's own CPU time, from
    its rusage, is kept and appended to the log before any check."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    CPU_SECONDS.append(cpu)
    THREAD_RUNS.seconds = getattr(THREAD_RUNS, "seconds", []) + [cpu]
    path = os.path.join(workdir, name + ".log")
    with open(path, "a") as handle:
        handle.write(f"\nngspice_cpu_s = {cpu:.2f}\n")
    with open(path) as handle:
        log = handle.read()
    with open(os.path.join(workdir, name + ".err")) as handle:
        log += handle.read()
    collapse = re.search(r"[Tt]imestep too small.*", log)
    if collapse:
        raise Collapse(f"{name}: {collapse.group(0).strip()}")
    for pattern in (r"simulation\(s\) aborted.*", r"doAnalyses:.*", r"(?m)^Error:.*"):
        bad = re.search(pattern, log)
        if bad:
            raise SimulationError(f"{name}: {bad.group(0).strip()}")
    if DONE_MARK not in log or process.returncode != 0:
        raise SimulationError(f"{name}: ngspice did not finish, see {name}.log")
    return log


def run(workdir, name, text):
    return finish(workdir, name, start(workdir, name, text))


def read_data(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    keyed by vector name, the first also as time."""
    if not os.path.exists(path):
        raise SimulationError(f"missing data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        columns = [[] for _ in names]
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise SimulationError(f"{path}: line {number} has {len(fields)} of "
                                      f"{len(names)} fields")
            for column, field in zip(columns, fields):
                column.append(float(field))
    if not names or not columns[0]:
        raise SimulationError(f"{path}: no data")
    data = dict(zip(names, columns))
    data["time"] = columns[0]
    return data


def check_stop(name, data, stop):
    if data["time"][-1] < 0.999 * stop:
        raise SimulationError(f"{name}: transient stopped early")
    return data


def run_transient(workdir, name, text, stop):
    run(workdir, name, text)
    return check_stop(name, read_data(os.path.join(workdir, name + ".dat")), stop)


def run_all(workdir, jobs, parallel=2):
    """jobs: list of (name, deck text, stop time), at most parallel at once.
    Every started run is waited for, and the first failure is raised."""
    results = {}
    pending = list(jobs)
    running = []
    failure = None
    while pending or running:
        while pending and len(running) < parallel and failure is None:
            name, text, stop = pending.pop(0)
            running.append((name, stop, start(workdir, name, text)))
        if not running:
            break
        name, stop, process = running.pop(0)
        try:
            finish(workdir, name, process)
            results[name] = check_stop(name, read_data(os.path.join(workdir, name + ".dat")),
                                       stop)
        except SimulationError as error:
            failure = failure or error
    if failure is not None:
        raise failure
    return results


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def crossings(time, wave, level, rising=True):
    found = []
    for i in range(1, len(time)):
        low, high = wave[i - 1], wave[i]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            fraction = (level - low) / (high - low)
            found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def sample(time, wave, when):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return wave[low]
    fraction = (when - time[low]) / (time[high] - time[low])
    return wave[low] + fraction * (wave[high] - wave[low])


def mean_between(time, wave, begin, end):
    total = 0.0
    for i in range(1, len(time)):
        low, high = max(time[i - 1], begin), min(time[i], end)
        if high > low:
            total += 0.5 * (wave[i - 1] + wave[i]) * (high - low)
    return total / (end - begin)


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------

def heading(title, env, *files):
    """Title line, the corner's header and netlist, then files."""
    return ([f"* {title}, {env['name']}", f".include {env['header']}",
             f".include {env['netlist']}"] + [f".include {path}" for path in files])


def supply():
    # The kit cells' capacitor-only nets defeat the operating point, so every
    # run starts with uic behind this ramp.
    return [f"Vdd      vdd 0 PWL(0 0 {RAMP:.4g} {{vdd}})"]


def driver(net, wave, into=None, ohms=100, wire="1f"):
    """A logic output: the source behind its output resistance into the
    net's wire. With into, the net feeds the kit buffer that stands for the
    logic's output cell, and the buffer its own wire (a 1 fF code wire).
    Straight from an ideal source, a kit buffer's input net stalled the time
    step at ff."""
    lines = [f"V{net:<8} {net}_s 0 {wave}",
             f"R{net:<8} {net}_s {net} {{{ohms}*res_spread}}",
             f"C{net:<8} {net} 0 {{0.15f*cap_spread*wire_scale}}"]
    if into:
        lines += [f"Xdrv_{net:<6} 0 vdd {net} {into} BUFx2_ASAP7_75t_R",
                  f"Cw_{net:<6} {into} 0 {{{wire}*cap_spread*wire_scale}}"]
    return lines


def bit_names(prefix, count):
    return [f"{prefix}{b}" for b in range(count - 1, -1, -1)]


def code_nets():
    return bit_names("band", BAND_BITS) + bit_names("fine", FINE_BITS)


def top_instance():
    """The whole top level as Xtop, its output into the clock root pin."""
    ports = (["ref_in", "pll_en", "dco_en", "cnt_en", "out_en"] + code_nets()
             + ["ref"] + [f"q{k}" for k in range(8)] + bit_names("count", 6)
             + ["half", "clk_out", "vdd", "0"])
    return ["Xtop " + " ".join(ports[:17]), "+ " + " ".join(ports[17:]) + " ikadro",
            "Cpin     clk_out 0 {20f*cap_spread}"]


def ring_instance():
    """The ring's short deck as Xtop, so its nodes keep their top-level
    names."""
    ports = ["ref_in", "pll_en", "dco_en"] + code_nets() + ["ref"] + [f"q{k}" for k in range(8)]
    return ["Xtop " + " ".join(ports[:10]), "+ " + " ".join(ports[10:]) + " vdd 0 ikadro_ring"]


def transient(stop, step, datafile, saves, exact=False):
    """The control block of one transient from uic, its vectors written.
    exact writes the stop time at full precision."""
    return [
        ".save " + " ".join(saves),
        ".control",
        f"tran 1p {stop if exact else f'{stop:.6g}'} 0 {step:.4g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {datafile} " + " ".join(saves),
        f"echo {DONE_MARK}",
        ".endc",
        ".end",
        "",
    ]
