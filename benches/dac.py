import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import dac, spice
from scofab.measure import MeasureError, figure_lines

# Stand-in for the ring's idac input when scofab_vco is not in the bench's cell list
STAND_IN = "xload idac_load idac_load 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58"
# The ring is stopped (en low) because it would oscillate inside the staircase's long steps. The idac pin
# is the ring's own input diode and offset sinks whether the ring runs or not.
VCO = "xvco idac_load vcm vcm 0 0 0 0 vbn vbp out outb vdd 0 scofab_vco"
COMPLIANCE = (0.4, 1.1)


def next_stage():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if ".subckt scofab_vco " in netlist.lower():
        return VCO, "scofab_vco, band 0, ring stopped"
    return STAND_IN, "diode-connected nfet stand-in"


def main():
    includes = spice.signoff_includes()
    vdd = spice.corner()["vdd"]
    folder = spice.work_folder()
    load, described = next_stage()
    print(f"idac load: {described}", file=sys.stderr)

    # CODE SWEEP
    spice.run(dac.sweep_deck(includes, vdd, load), folder / "sweep", "sweep")
    current = dac.read_sweep(spice.read_table(folder / "sweep" / "codes.txt"))
    result = dac.linearity(current)
    numpy.savetxt(folder / "linearity.txt", numpy.column_stack([numpy.arange(current.size), current,
                  numpy.append(result["dnl"], numpy.nan), result["inl"]]),
                  header="code idac_a dnl_lsb inl_lsb (dnl from this code to the next)", fmt="%.10g")
    print(f"worst DNL {result['dnl_min_lsb']:.3f} LSB at code {result['dnl_min_code']}, "
          f"{result['dnl_max_lsb']:.3f} LSB at code {result['dnl_max_code']}, "
          f"INL {result['inl_max_lsb']:.3f} LSB at code {result['inl_max_code']}", file=sys.stderr)

    # COMPLIANCE
    ends = (0, dac.CODES - 1)
    spice.run(dac.compliance_deck(includes, vdd, ends), folder / "compliance", "compliance")
    drift = []
    for code in ends:
        table = spice.read_table(folder / "compliance" / f"compliance_{code}.txt")
        voltage, forced_current = dac.read_compliance(table, code, dac.compliance_steps())
        drift.append(dac.compliance(voltage, forced_current, *COMPLIANCE))

    print(figure_lines({"dnl_min_lsb": result["dnl_min_lsb"], "dnl_max_lsb": result["dnl_max_lsb"],
                        "inl_max_lsb": result["inl_max_lsb"], "carry_spread_lsb": result["carry_spread_lsb"],
                        "idac_code0_ua": current[0] * 1e6, "idac_code512_ua": current[512] * 1e6,
                        "idac_code1023_ua": current[-1] * 1e6, "lsb_na": result["lsb"] * 1e9,
                        "compliance_pct": max(drift) * 100}))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, dac.LinearityError, MeasureError) as failure:
        print(f"dac bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
