# ==============================================================================
# cp_pulses.py           Pump and filter under long and equal pulses
# ==============================================================================

import sys

from benches import spicekit

PERIOD = 1e-6 / 600
CYCLES = 12
IBIAS = 10e-6
FILTER_F = 1.56e-12


def deck(v0, up_width, dn_width, corner="tt"):
    """dll_cp and dll_lf, up and dn from inverters, dn ending with up."""
    return ("pump under long pulses\n" + spicekit.header(corner)
            + spicekit.cells("dll_cp", "dll_lf") + f"""
vdd vdd 0 {{vdd}}
iref vdd ibias {IBIAS}
vupi upi 0 pulse({{vdd}} 0 {PERIOD / 4:.4e} 30p 30p {up_width:.4e} {PERIOD:.4e})
vdni dni 0 pulse({{vdd}} 0 {PERIOD / 4 + up_width - dn_width:.4e} 30p 30p {dn_width:.4e} {PERIOD:.4e})
xiu1 up  upi vdd vdd sg13_lv_pmos w=2u l=0.13u
xiu2 up  upi 0   0   sg13_lv_nmos w=1u l=0.13u
xiu3 upb up  vdd vdd sg13_lv_pmos w=2u l=0.13u
xiu4 upb up  0   0   sg13_lv_nmos w=1u l=0.13u
xid1 dn  dni vdd vdd sg13_lv_pmos w=2u l=0.13u
xid2 dn  dni 0   0   sg13_lv_nmos w=1u l=0.13u
xid3 dnb dn  vdd vdd sg13_lv_pmos w=2u l=0.13u
xid4 dnb dn  0   0   sg13_lv_nmos w=1u l=0.13u
xcp up upb dn dnb vdd ibias vctrl vdd 0 dll_cp
xlf vctrl 0 0 0 vdd 0 dll_lf
.ic v(vctrl)={v0}
.options method=trap rshunt=1e12
.control
tran 5p {CYCLES * PERIOD:.4e}
meas tran v_start find v(vctrl) at={PERIOD / 4:.4e}
meas tran v_end find v(vctrl) at={CYCLES * PERIOD:.4e}
.endc
.end
""")


def main():
    for v0 in (0.37, 0.45, 0.60):
        for up_width in (100e-12, 670e-12):
            folder = f"/tmp/run_cp_pulses/{v0}_{up_width * 1e12:.0f}"
            found = spicekit.measures(spicekit.run(deck(v0, up_width, 100e-12), folder, "cpp"))
            change = (found["v_end"] - found["v_start"]) * 1e3
            ideal = 2 * IBIAS * (up_width - 100e-12) * CYCLES / FILTER_F * 1e3
            print(f"vctrl {v0:.2f} V, up {up_width * 1e12:.0f} ps: "
                  f"change {change:+.2f} mV, ideal {ideal:+.2f} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spicekit.SimulationError as err:
        print(f"cp_pulses bench failed: {err}", file=sys.stderr)
        sys.exit(1)
