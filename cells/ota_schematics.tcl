#!/usr/bin/env tclsh
# OTA core schematics

source [file join [file dirname [file normalize [info script]]] schematic_lib.tcl]
set generator "cells/ota_schematics.tcl"

# Two-stage OTA with cascode compensation
proc ota {} {
    open_cell ota "Two-stage OTA, Miller capacitors returned to the NMOS cascode sources"
    ports in {inp inn}
    ports out {outp outn}
    ports in {vcmfb vbn vbn2 vbnc vbpc}
    ports inout {vdd vss}
    ota_devices
    close_cell
}

proc ota_devices {} {
    section "Input pair and tail"
    nmos M0 tail vbn vss vss 100u 1u 10 "120 uA from vbn, wide so Vdsat stays near 0.17 V hot"
    nmos M1a xa inp tail vss 48u 0.75u 8 "gm near 1.1 mS at 60 uA, 36 um2 for offset and Cin of 0.2 pF"
    nmos M1b xb inn tail vss 48u 0.75u 8 "matches M1a"

    section "Cascodes and loads"
    nmos M3a o1a vbnc xa vss 80u 1u 16 "wide for a small Vdsat, 1 um for output resistance"
    nmos M3b o1b vbnc xb vss 80u 1u 16 "matches M3a"
    pmos M5a o1a vbpc ya vdd 80u 0.3u 16 "gm/Id near 18, Vdsat 0.14 V"
    pmos M5b o1b vbpc yb vdd 80u 0.3u 16 "matches M5a"
    pmos M7a ya vcmfb vdd vdd 48u 0.75u 8 "gm/Id near 11, 36 um2 for offset"
    pmos M7b yb vcmfb vdd vdd 48u 0.75u 8 "matches M7a"

    section "Second stages"
    pmos M9a outp o1a vdd vdd 120u 0.5u 24 "gm2 near 3 mS at 300 uA, Vsg 0.45 to 0.58 V over corners"
    pmos M9b outn o1b vdd vdd 120u 0.5u 24 "matches M9a"
    nmos M11a outp vbn2 vss vss 66u 1.5u 11 "300 uA load, Vdsat 0.2 V under the 0.35 V low swing, 1.5 um for gain"
    nmos M11b outn vbn2 vss vss 66u 1.5u 11 "matches M11a"

    section "Compensation: each output returns to the cascode source of its own side"
    cmim Cca xa outp 29.5u 29.5u "1.3 pF, beta times UGF stays above 37 MHz and noise falls"
    cmim Ccb xb outn 29.5u 29.5u "matches Cca"

    section "Estimated wire loads"
    wire_load Cw1 outp 20f
    wire_load Cw2 outn 20f
    wire_load Cw3 o1a 10f
    wire_load Cw4 o1b 10f
    wire_load Cw5 xa 10f
    wire_load Cw6 xb 10f
    wire_load Cw7 inp 10f
    wire_load Cw8 inn 10f
}

# Switched-capacitor common-mode feedback
proc cmfb {} {
    open_cell cmfb "Switched-capacitor CMFB, inverting branch into the load gates"
    ports in {outp outn vcm vbcm}
    ports out {vcmfb}
    ports in {p1 p1b p2 p2b cm_rst en}
    ports inout {vdd vss}
    cmfb_devices en
    close_cell
}

proc cmfb_devices {en} {
    section "Reset control"
    inverter Mi cm_rst rstb 0.5u 1u 1 "drives the reset switches only"

    section "Sense capacitors, disconnected and preset to vcm and vbcm in reset"
    tgate Ss1 outp csp rstb cm_rst 1u 0.13u 2u 0.13u 1 "series switch, its pole with Cs1 sits near 800 MHz"
    tgate Ss2 outn csn rstb cm_rst 1u 0.13u 2u 0.13u 1 "matches Ss1n"
    tgate Sr1 csp vcm cm_rst rstb 1u 0.13u 2u 0.13u 1 "presets the sense capacitor to vcm"
    tgate Sr2 csn vcm cm_rst rstb 1u 0.13u 2u 0.13u 1 "matches Sr1n"
    nmos Sr3 cmsense cm_rst vbcm vss 1u 0.13u 1 "holds the sense node at vbcm, below 0.8 V so NMOS alone"
    cmim Cs1 cmsense csp 8u 8u "96 fF, under a tenth of the output load"
    cmim Cs2 cmsense csn 8u 8u "matches Cs1"

    section "Refresh capacitors, charged on p2 and shared on p1"
    cmim Cr1 rsp rop 8u 8u "same as Cs1, halves the error each cycle"
    cmim Cr2 rsn ron 8u 8u "matches Cr1"
    tgate Sa1 rop vcm p2 p2b 0.5u 0.13u 1u 0.13u 1 "charge switch, minimum size"
    tgate Sa2 ron vcm p2 p2b 0.5u 0.13u 1u 0.13u 1 "charge switch, minimum size"
    tgate Sa3 rsp vbcm p2 p2b 0.5u 0.13u 1u 0.13u 1 "charge switch, minimum size"
    tgate Sa4 rsn vbcm p2 p2b 0.5u 0.13u 1u 0.13u 1 "charge switch, minimum size"
    tgate Sh1 rop csp p1 p1b 0.5u 0.13u 1u 0.13u 1 "share switch, minimum size"
    tgate Sh2 ron csn p1 p1b 0.5u 0.13u 1u 0.13u 1 "share switch, minimum size"
    tgate Sh3 rsp cmsense p1 p1b 0.5u 0.13u 1u 0.13u 1 "share switch, minimum size"
    tgate Sh4 rsn cmsense p1 p1b 0.5u 0.13u 1u 0.13u 1 "share switch, minimum size"

    section "Inverting branch and power-down"
    nmos Mc vcmfb cmsense cs vss 2u 2u 2 "low gm/Id near 4.5 keeps the CM crossover near 20 MHz"
    nmos Me cs $en vss vss 4u 0.13u 1 "opens the branch in power-down"
    pmos Md vcmfb vcmfb vdd vdd 24u 0.75u 4 "half a load, so each load carries twice the branch"
    pmos Mk vcmfb $en vdd vdd 1u 0.13u 1 "clamps the load gates off in power-down"

    section "Estimated wire loads"
    wire_load Cw9 cmsense 5f
    wire_load Cw10 vcmfb 10f
}

# Cascode bias, vcmi replica and power-down clamps
proc bias {} {
    open_cell bias "Bias from the 20 uA reference, with power-down clamps"
    ports in {ibias bias_en}
    ports out {vbn vbn2 vbnc vbpc vbcm vcmi}
    ports inout {vdd vss}
    bias_devices
    close_cell
}

proc bias_devices {} {
    section "Reference and PMOS mirror"
    inverter Mv bias_en enb 0.5u 1u 1 "drives the clamps only"
    nmos Msw ibias bias_en vbn vss 4u 0.13u 1 "opens the reference path in power-down"
    nmos Mb1 vbn vbn vss vss 20u 1u 4 "the 20 uA unit of the NMOS mirror"
    nmos Mn2 vbp vbn vss vss 20u 1u 4 "feeds the PMOS mirror"
    pmos Mp1 vbp vbp vdd vdd 16u 1u 4 "PMOS mirror unit, 25 uA since Mn2 runs at a higher Vds than Mb1"

    section "Input common mode: pair and tail replica"
    pmos Mp3 vcmi vbp vdd vdd 16u 1u 4 "25 uA replica current"
    nmos Mr1 vcmi vcmi rr vss 16u 0.75u 2 "near the current density of M1a, so nearly equal Vgs"
    nmos Mr2 rr vcmi vss vss 3u 1u 1 "triode, sets the tail's Vds near 0.17 V"
    cmim Cd vcmi vss 36u 36u "1.9 pF holds vcmi against the top-plate charge"

    section "NMOS cascode gate: one pair Vds above the tail"
    pmos Mp2 vbnc vbp vdd vdd 8u 1u 2 "12 uA"
    nmos Mbc vbnc vbnc qq vss 2.4u 1u 1 "seven times the current density of M3a, so its Vgs exceeds M3a's by about the pair's Vds"
    nmos Mq qq vcmi vss vss 1.5u 1u 1 "copy of Mr2 at half its current, so qq sits at the tail level"

    section "PMOS cascode gate and second-stage bias"
    nmos Mn3 vbpc vbn vss vss 10u 1u 2 "12 uA"
    pmos Mpc vbpc vbpc vdd vdd 2.5u 1u 1 "long diode puts the load Vsd near 0.22 V"
    pmos Mp5 vbn2 vbp vdd vdd 16u 1u 4 "25 uA"
    nmos Mb2 vbn2 vbn2 vss vss 6u 1.5u 1 "an eleventh of M11a, so about 300 uA a side"

    section "CMFB reference level"
    pmos Mp4 vbcm vbp vdd vdd 12u 1u 3 "19 uA"
    nmos Mrc vbcm vbcm vss vss 1.15u 2u 1 "sized so vbcm is the gate voltage Mc needs at typical"

    section "Power-down clamps"
    nmos Mk1 vbn enb vss vss 1u 0.13u 1 "clamp"
    nmos Mk2 vbn2 enb vss vss 1u 0.13u 1 "clamp"
    nmos Mk3 vbnc enb vss vss 1u 0.13u 1 "clamp"
    pmos Mk4 vbp bias_en vdd vdd 1u 0.13u 1 "clamp"
    pmos Mk5 vbpc bias_en vdd vdd 1u 0.13u 1 "clamp"
    nmos Mk6 vcmi enb vss vss 1u 0.13u 1 "clamp"
    nmos Mk7 vbcm enb vss vss 1u 0.13u 1 "clamp"
}

# OTA with its CMFB and bias, drawn flat
# The blocks are placed device by device, not as instances, because signoff
# reads only the named subcircuit from a cell's netlist and the layout will be
# compared flat.
proc ota_core {} {
    open_cell ota_core "OTA core: OTA, CMFB and bias"
    ports in {inp inn}
    ports out {outp outn}
    ports in {vcm}
    ports out {vcmi}
    ports in {ibias bias_en cm_rst p1 p1b p2 p2b}
    ports inout {vdd vss}
    ota_devices
    cmfb_devices bias_en
    bias_devices
    close_cell
}

ota
cmfb
bias
ota_core
