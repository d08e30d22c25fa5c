import subprocess
from concurrent.futures import ThreadPoolExecutor


class BenchError(Exception):
    pass


# RUNS

def simulate(name, deck):
    """Writes NAME.sp, runs ngspice on it into NAME.log, and fails on any error the run reports."""
    path = f"{name}.sp"
    with open(path, "w") as handle:
        handle.write(deck)
    with open(f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT)
    with open(f"{name}.log") as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with status {result.returncode} on {path} (see {name}.log)")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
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
