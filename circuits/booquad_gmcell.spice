* booquad gm cell

.subckt booquad_gmcell vdd vss inp inn outp outn senp senn vcm pbias pcas ncas nbias ntail vtune

* transconductor
xota vdd vss inp inn outp outn cmfb pbias pcas ncas nbias ntail vtune booquad_ota

* common-mode control
xcmfb vdd vss senp senn vcm cmfb nbias booquad_cmfb

.ends booquad_gmcell
