* 8 rppd segments near 250 ohm, 4 um wide for 0.1% matching; 0.25 mA, 0.12 mW net.
* lengths trimmed at tt for the slices' switched load, which draws about 60 uA out of the taps
* (the tap bootstraps' bottom plates) and compresses the ladder toward its middle; the top
* segment also absorbs the header's drop
.subckt dawlatch_ladder LADTOP VREFN VSS T1 T2 T3 T4 T5 T6 T7
XR8 LADTOP T7 VSS rppd w=4u l=3.06u
XR7 T7 T6 VSS rppd w=4u l=3.3u
XR6 T6 T5 VSS rppd w=4u l=3.465u
XR5 T5 T4 VSS rppd w=4u l=3.615u
XR4 T4 T3 VSS rppd w=4u l=3.745u
XR3 T3 T2 VSS rppd w=4u l=3.86u
XR2 T2 T1 VSS rppd w=4u l=3.945u
XR1 T1 VREFN VSS rppd w=4u l=4u

* tap decoupling, 1 pF: 20 mV of reference-capacitor kickback, settled in 0.3 ns
XC7 T7 VSS cap_cmim w=26u l=26u
XC6 T6 VSS cap_cmim w=26u l=26u
XC5 T5 VSS cap_cmim w=26u l=26u
XC4 T4 VSS cap_cmim w=26u l=26u
XC3 T3 VSS cap_cmim w=26u l=26u
XC2 T2 VSS cap_cmim w=26u l=26u
XC1 T1 VSS cap_cmim w=26u l=26u
.ends dawlatch_ladder
