.include dawlatch_phasebuf.spice
.include dawlatch_sampler.spice
.include dawlatch_comparator.spice
.include dawlatch_srlatch.spice

.subckt dawlatch_slice VDD VSS VINP VINN TP TN VREFP PH1E PH1 PH2 CMP PD THERM
XBUF VDD VSS PH1E PH1 PH2 CMP S1E S1EB S1 S1B S2 S2B SC SCB dawlatch_phasebuf
XSMP VDD VSS VINP VINN TP TN VREFP S1E S1EB S1 S1B S2 S2B XP XN dawlatch_sampler
XCMP VDD VSS XP XN SC SCB OUTP OUTN dawlatch_comparator
XLAT VDD VSS OUTP OUTN PD THERM QB dawlatch_srlatch

* wire loads, slice floorplan: buffers, sampler, comparator, latch in a 40 um column
XWXP XP VSS cparasitic c=2f
XWXN XN VSS cparasitic c=2f
XWSC SC VSS cparasitic c=3f
XWSCB SCB VSS cparasitic c=3f
XWOP OUTP VSS cparasitic c=2f
XWON OUTN VSS cparasitic c=2f
.ends dawlatch_slice
