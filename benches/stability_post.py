"""Figures of the stability bench: differential and common-mode phase margin in phase I."""

from common import measure, run_folder, say

log = run_folder() / "run.log"
if not log.is_file():
    raise measure.MeasureError(f"{log} is missing")
measure.check_operating_points(log.read_text())
data = measure.read_wrdata(run_folder() / "stability.txt", complex_names=True)
freq = data["frequency"].real

for loop, name in (("dm", "pm_deg"), ("cm", "cm_pm_deg")):
    gain = measure.middlebrook(data[f"tv{loop}"], data[f"ti{loop}"])
    margin, crossover = measure.phase_margin(freq, gain)
    say(name, margin)
    say(f"{loop}_crossover_mhz", crossover / 1e6)
    say(f"{loop}_dc_gain_db", measure.gain_db(gain[0]))
