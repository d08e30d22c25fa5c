import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor


class BenchError(Exception):
    pass


# RUNS
# ngspice lowercases the path that d_cosim hands to Icarus, so a project under a folder with capitals in
# its name would give Icarus a file that is not there. Each run folder therefore gets a lowercase link to
# the sequencer. Where Icarus cannot start, ngspice waits for it for good and uses no CPU: a run whose
# ngspice uses no CPU at all for STALL_SECONDS is stopped and fails. A simulation that is computing
# always uses CPU, so this limits no run's length.
SEQUENCER_LINK = "sequencer.vvp"
SEQUENCER_MODEL = f'.model seq_logic d_cosim simulation="ivlng" sim_args=["./{SEQUENCER_LINK}"]'
STALL_SECONDS = 120
POLL_SECONDS = 5


def link_sequencer(root):
    """Links the compiled sequencer into the working folder under SEQUENCER_LINK."""
    target = os.path.join(root, "build", "rtl", "edge_seq.vvp")
    if not os.path.isfile(target):
        raise BenchError(f"{target}: no such file (make rtl)")
    if os.path.lexists(SEQUENCER_LINK):
        os.remove(SEQUENCER_LINK)
    os.symlink(target, SEQUENCER_LINK)


def cpu_seconds(pid):
    """User and system CPU time of a live process, or None once it has gone."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def run_watched(command, log):
    """Runs command with its output in log; its return code, or None if it used no CPU for STALL_SECONDS."""
    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
    used, idle_since = -1.0, time.monotonic()
    while True:
        try:
            return process.wait(timeout=POLL_SECONDS)
        except subprocess.TimeoutExpired:
            pass
        now = cpu_seconds(process.pid)
        if now is not None and now > used:
            used, idle_since = now, time.monotonic()
        elif time.monotonic() - idle_since > STALL_SECONDS:
            process.kill()
            process.wait()
            return None


def simulate(name, deck):
    """Writes NAME.sp, runs ngspice on it into NAME.log, and fails on any error the run reports."""
    path = f"{name}.sp"
    with open(path, "w") as handle:
        handle.write(deck)
    with open(f"{name}.log", "w") as log:
        code = run_watched(["ngspice", "-b", path], log)
    if code is None:
        raise BenchError(f"ngspice used no CPU for {STALL_SECONDS} s on {path} and was stopped (see {name}.log)")
    with open(f"{name}.log") as log:
        text = log.read()
    if code != 0:
        raise BenchError(f"ngspice stopped with status {code} on {path} (see {name}.log)")
    for line in text.splitlines():
        lowered = line.lower()
        if (lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered
                or "unable to open input file" in lowered):
            raise BenchError(f"{path}: {line.strip()}")
    return name


def in_parallel(task, arguments, parallel):
    """task(*each) for each entry of arguments, parallel at a time, results in order; any failure fails all."""
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        runs = [pool.submit(task, *each) for each in arguments]
        try:
            return [run.result() for run in runs]
        except BaseException:
            for run in runs:
                run.cancel()
            raise


# DECK PARTS

def unit_lines(level_a, level_b):
    """One edge unit on the shared lines, its bias sink, its two photodiodes and its flag load."""
    return f"""xunit vdd 0 ibias vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a pd_b flag sign edge_unit
xsink ibias bias_sink
vlevel_a level_a 0 {level_a:.6f}
vlevel_b level_b 0 {level_b:.6f}
xlight_a pd_a pix_rst level_a photodiode
xlight_b pd_b pix_rst level_b photodiode
xflag_load flag 0 0 vdd_logic vdd_logic flag_out sky130_fd_sc_hd__buf_1
xsign_load sign 0 0 vdd_logic vdd_logic sign_out sky130_fd_sc_hd__buf_1
"""


def conversion_control(name, probes, stop_us, level_a, level_b, grid=False):
    """One transient on one thread, its record NAME.dat and the targets NAME_targets.dat of one conversion.

    With grid the record is written on the 10 ns output grid, which rounds a pulse width to 0.5 mV of
    ramp; without it, at the simulator's own time points.
    """
    interp = "option interp\n" if grid else ""
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{interp}save {probes}
tran 10n {stop_us}u
wrdata {name}.dat {probes}
echo level_a {level_a:.6f} > {name}_targets.dat
echo level_b {level_b:.6f} >> {name}_targets.dat
echo conversions 1 >> {name}_targets.dat
.endc
.end
"""
