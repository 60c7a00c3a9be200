# Line driver

`corvane_linedrv` is the current-steering, self-biased eight-transistor driver of
*A Low Ground Bounce CMOS Off-Chip Driver Design* (section 3.3, Approach #2), re-sized on
`sg13_hv_nmos` and `sg13_hv_pmos` for a 3.3 V `VDDIO`. `corvane_chaindrv`, two tapered `sg13_hv`
inverter chains of equal drive, is its comparison. Neither is drawn yet, and the measured table
will appear here with the run that made it.

## Load and termination

Each output (`OUT` and `OUTB`) drives its own 75 ohm line, and each line is terminated at its far
end by 75 ohm to `VSS`. The terminations are single-ended, one per output, not one resistor
across the pair. This is the load of the thesis's own simulation deck (its appendix netlist),
where both 75 ohm terminations return to the negative supply, and it suits the driver, whose
PMOS pair steers current into the loads while the cross-coupled NMOS pair holds the other output
low.

With the return at `VSS`, an output carrying 25 mA stands at 1.875 V, and a low output carries
only what the NMOS load lets through. A termination to `VDDIO/2` instead would need other device
sizes, levels and metal widths, so the swing and ripple measured here apply only to a `VSS`
return. The signoff fixture and the benches of both drivers must use this load.
