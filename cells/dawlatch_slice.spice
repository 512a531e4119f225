.include dawlatch_phasebuf.spice
.include dawlatch_sampler.spice
.include dawlatch_comparator.spice
.include dawlatch_srlatch.spice

.subckt dawlatch_slice VDD VSS VINP VINN TP TN VREFP CLKGB RST TRKB PD THERM
XBUF VDD VSS CLKGB RST TRKB RSTB TRKBD TRKS TRKSB TRKG SC SCB dawlatch_phasebuf
XSMP VDD VSS VINP VINN TP TN VREFP RST RSTB TRKB TRKS TRKSB TRKG TRKBD XP XN dawlatch_sampler
XCMP VDD VSS XP XN SC SCB OUTP OUTN dawlatch_comparator
XLAT VDD VSS OUTP OUTN PD THERM QB dawlatch_srlatch
.ends dawlatch_slice
