* SCIRA core: sampling switches and comparator

.subckt scira_core VINP VINN TOPP TOPN SAMPLE CLKC SEL8 OUTP OUTN VDDA VSS
xswp VINP TOPP SAMPLE VDDA VSS scira_bootstrap
xswn VINN TOPN SAMPLE VDDA VSS scira_bootstrap
xcmp TOPP TOPN CLKC SEL8 OUTP OUTN VDDA VSS scira_comparator

* estimated wire loads, dropped once the core is drawn
* Top plates: 40 um of met2 from each switch to the comparator gate.
cwtp TOPP VSS 4f
cwtn TOPN VSS 4f
* Clocks: about 150 um of met1/met2 each.
cwsa SAMPLE VSS 15f
cwck CLKC VSS 10f
cwsl SEL8 VSS 6f
.ends scira_core
