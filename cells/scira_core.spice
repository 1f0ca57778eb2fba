* SCIRA core: sampling switches and comparator

.subckt scira_core VINP VINN TOPP TOPN SAMPLE CLKC SEL8 OUTP OUTN VDDA VSS
xswp VINP TOPP SAMPLE VDDA VSS scira_bootstrap
xswn VINN TOPN SAMPLE VDDA VSS scira_bootstrap
xcmp TOPP TOPN CLKC SEL8 OUTP OUTN VDDA VSS scira_comparator

.ends scira_core
