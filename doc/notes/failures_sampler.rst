Design failures: sampler, phase buffers, clock generator
========================================================

Transmission gates too weak at mid-rail, ss_cold
  What failed: plain lv transmission gates could not settle the memory of a far-side
  sample within the power line. Cause: at 1.08 V, -40 C both devices of a gate are off
  near 0.6 V (13 uS/um at L = 0.13 um, 43 uS/um at best with L = 0.5 um), and the bottom
  plates start each track g x 0.5 V (0.11 V) away from VREFP at k = 0, so the top switches
  must move that charge at mid-rail; 12 um of N and P per switch would be needed. Fix:
  bootstrapped NMOS gates for the input, tap and join switches (830 to 1020 uS/um over
  0.3 to 0.9 V), as R2 provided for; the taps are included because T4 is at 0.6 V.

Bootstrap did not start above 0.6 V
  What failed: with the bottom plate of the boot capacitor taken to the input only by an
  NMOS whose gate is the boosted node, the gate stayed low for inputs near 0.85 V and for
  the VREFP-referenced join booster. Cause: the boosted node starts at about 0.8 VDD, below
  input + threshold. Fix: a PMOS from the reference to the bottom plate, gated by the
  complement phase, lifts the bottom plate before the NMOS takes over.

Join booster referenced to the join node pulled XP and XN down
  What failed: XP, XN sat at 0.66 V instead of 0.85 V during the decision. Cause: the
  booster drew its gate charge from the join node, that is from the floating top plates,
  and the top-switch turn-off charge (the tops float after bottom-plate sampling, about
  10 fF each) added to it. Fix: one booster referenced to VREFP for all four join switches,
  join width 1 um so that its turn-on charge balances the top-switch turn-off; the join
  node is preset to VREFP in track. XP, XN now 0.86 V.

Keepers behind the phase-buffer transmission gates locked PH2 at 0.5 V
  What failed: the PH2 line stopped at mid-rail. Cause: cross-coupled keepers on S2 and S2B
  held S2 low through the transmission gate while S2B waited for the line to pass its
  threshold, eight slices in parallel. Fix: keepers removed; alignment by sizing alone.

Device out of the model range
  What failed: a 60 um single-finger reset PMOS gave nonsense settling. Cause: the kit
  models hold 0.15 to 10 um per finger. Fix: fingers of 4 um or less in every cell.

Budgets not met (open)
  What failed: at ss the CLK pin to PH1E path is 297 to 300 ps against 250, PH1E to CMP
  668 to 673 ps against 300, the k = +3 residue 1.35 mV against 0.5, and the tt power of
  clkgen, phase buffers and switches 0.94 mW against 0.55. Cause: 95 ps per fan-out-four
  stage at ss_cold, the extra gate delays of bootstrapped switches, and switch sizes set
  by the mid-rail memory step in a 1.33 ns track window. Fix: none yet; proposed to the
  lead: let PH1E rise before PH2 falls so the join resets the capacitors (no memory step),
  or budget about 650 ps for PH1E to CMP at ss.
