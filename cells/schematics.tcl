#!/usr/bin/env tclsh
# Switch, comparator and clocking schematics

source [file join [file dirname [file normalize [info script]]] schematic_lib.tcl]
set generator "cells/schematics.tcl"

# Static gates from kit MOS
proc nand2 {name a b out wn wp {reason "logic"}} {
    nmos ${name}n1 $out $a ${name}_x vss $wn 0.13u 1 $reason
    nmos ${name}n2 ${name}_x $b vss vss $wn 0.13u 1 "series NMOS of $name"
    pmos ${name}p1 $out $a vdd vdd $wp 0.13u 1 "PMOS of $name"
    pmos ${name}p2 $out $b vdd vdd $wp 0.13u 1 "PMOS of $name"
}

proc nor2 {name a b out wn wp {reason "logic"}} {
    nmos ${name}n1 $out $a vss vss $wn 0.13u 1 $reason
    nmos ${name}n2 $out $b vss vss $wn 0.13u 1 "NMOS of $name"
    pmos ${name}p1 ${name}_x $a vdd vdd $wp 0.13u 1 "series PMOS of $name"
    pmos ${name}p2 $out $b ${name}_x vdd $wp 0.13u 1 "series PMOS of $name"
}

proc nor3 {name a b c out wn wp {reason "logic"}} {
    nmos ${name}n1 $out $a vss vss $wn 0.13u 1 $reason
    nmos ${name}n2 $out $b vss vss $wn 0.13u 1 "NMOS of $name"
    nmos ${name}n3 $out $c vss vss $wn 0.13u 1 "NMOS of $name"
    pmos ${name}p1 ${name}_x $a vdd vdd $wp 0.13u 1 "series PMOS of $name"
    pmos ${name}p2 ${name}_y $b ${name}_x vdd $wp 0.13u 1 "series PMOS of $name"
    pmos ${name}p3 $out $c ${name}_y vdd $wp 0.13u 1 "series PMOS of $name"
}

proc nand3 {name a b c out wn wp {reason "logic"}} {
    nmos ${name}n1 $out $a ${name}_x vss $wn 0.13u 1 $reason
    nmos ${name}n2 ${name}_x $b ${name}_y vss $wn 0.13u 1 "series NMOS of $name"
    nmos ${name}n3 ${name}_y $c vss vss $wn 0.13u 1 "series NMOS of $name"
    pmos ${name}p1 $out $a vdd vdd $wp 0.13u 1 "PMOS of $name"
    pmos ${name}p2 $out $b vdd vdd $wp 0.13u 1 "PMOS of $name"
    pmos ${name}p3 $out $c vdd vdd $wp 0.13u 1 "PMOS of $name"
}

# Flip-around network
proc flip_network {} {
    open_cell flip_network "Flip-around network, Cs = Cf = 0.6 pF a side"
    ports in {vinp vinn}
    ports inout {sump sumn outp outn}
    ports in {vrefp vrefn vcm vcmi p1 p1b p1e p1eb p2 p2b selp selpb sel0 sel0b seln selnb}
    ports inout {vdd vss}

    foreach side {p n} {
        set ref_hi [expr {$side eq "p" ? "vrefp" : "vrefn"}]
        set ref_lo [expr {$side eq "p" ? "vrefn" : "vrefp"}]

        section "Capacitors and sampling, $side side"
        cmim Cs$side sum$side bs$side 20u 20u "0.6 pF, 20 um square"
        cmim Cf$side sum$side bf$side 20u 20u "0.6 pF, matched to Cs$side"
        tgate Sis$side vin$side bs$side p1 p1b 8u 0.45u 8u 0.13u 2 "input to Cs, 1.4 kohm worst at ss_cold"
        tgate Sif$side vin$side bf$side p1 p1b 8u 0.45u 8u 0.13u 2 "input to Cf, 1.4 kohm worst at ss_cold"
        tgate St$side sum$side vcmi p1e p1eb 12u 0.45u 12u 0.13u 3 "carries both capacitors, 0.91 kohm worst at ss_cold"

        section "Feedback and DAC, $side side"
        tgate Sf$side bf$side out$side p2 p2b 16u 0.45u 16u 0.13u 4 "in the amplify loop, 0.68 kohm worst at ss_cold"
        tgate Sdp$side bs$side $ref_hi selp selpb 16u 0.45u 16u 0.13u 4 "DAC in the amplify loop, 0.68 kohm worst at ss_cold"
        tgate Sdz$side bs$side vcm sel0 sel0b 16u 0.45u 16u 0.13u 4 "DAC in the amplify loop, 0.68 kohm worst at ss_cold"
        tgate Sdn$side bs$side $ref_lo seln selnb 16u 0.45u 16u 0.13u 4 "DAC in the amplify loop, 0.68 kohm worst at ss_cold"

        section "Wiring, $side side"
        wire_load Cw_sum$side sum$side 20f
        wire_load Cw_bs$side bs$side 15f
        wire_load Cw_bf$side bf$side 15f
        wire_load Cw_out$side out$side 30f
    }

    section "Output reset"
    tgate Sr outp outn p1 p1b 16u 0.45u 16u 0.13u 4 "resets the OTA outputs, 0.68 kohm worst at ss_cold"
    close_cell
}

# StrongARM comparator with a switched-capacitor threshold
proc comparator {} {
    open_cell comparator "StrongARM comparator, threshold +Vref/4 from Cref = Cin/4"
    ports in {vinp vinn vrefp vrefn vcm p1 p1b p1e p2e p2eb cmp_en}
    ports out {q}
    ports inout {vdd vss}

    foreach side {p n} ref {vrefn vrefp} {
        section "Input network, $side side"
        foreach unit {1 2 3 4} {
            cmim Cin${side}$unit top$side bin$side 4.5u 4.5u "unit of Cin = 4 x 30 fF, matched to Cref"
        }
        cmim Cref$side top$side bref$side 4.5u 4.5u "one unit, Cref = Cin/4"
        note 0 [expr {[row_y] - 60}] "Cb$side and Cbr$side hold the bottom plates still while the strobe kicks the top plates. Without them the kick meets switch resistances that differ between the sides, which moved the threshold by 4 mV."
        foreach unit {1 2 3 4} {
            cmim Cb${side}$unit bin$side vss 4.5u 4.5u "unit to vss, as large as Cin"
        }
        cmim Cbr$side bref$side vss 4.5u 4.5u "unit to vss, as large as Cref"
        tgate Sin$side vin$side bin$side p1 p1b 1u 0.45u 1u 0.13u 1 "tracks vin$side, 13 kohm and tau near 3 ns at ss_cold"
        tgate Sref$side $ref bref$side p1 p1b 1u 0.45u 1u 0.13u 1 "samples $ref onto Cref"
        tgate Szi$side vcm bin$side p2e p2eb 1u 0.45u 1u 0.13u 1 "resets Cin bottom to vcm"
        tgate Szr$side vcm bref$side p2e p2eb 1u 0.45u 1u 0.13u 1 "resets Cref bottom to vcm"
        tgate Szt$side vcm top$side p2e p2eb 1u 0.45u 1u 0.13u 1 "resets the floating top plate to vcm"
        wire_load Cw_top$side top$side 5f
    }

    section "Strobe, evaluate from p1e falling to p2e rising"
    note 0 -40 "Evaluation is armed by p1 and disarmed by p2e, so the latch stays precharged from p2e falling to p1e rising."
    note 0 -20 "Strobed with the top plates just released, its drains would kick them unevenly and move the threshold."
    inverter Ien cmp_en enb 0.5u 1u 1 "static, light load"
    nor2 Garm p2e armed_b armed 0.5u 1u "arm flag, cleared by p2e"
    nor2 Garmb p1 armed armed_b 0.5u 1u "arm flag, set by p1"
    nor3 Gclk p1e armed_b enb strobe 2u 6u "drives the tail and four precharge gates"

    section "StrongARM latch"
    nmos Mtail tail strobe vss vss 8u 0.13u 2 "tail, sized for a fast strobe at ss_cold"
    nmos Min1 x1 topp tail vss 8u 0.3u 2 "input pair, 2.4 um2 each for a few mV of offset"
    nmos Min2 x2 topn tail vss 8u 0.3u 2 "input pair, matched to Min1"
    nmos Mln1 outa outb x1 vss 2u 0.13u 1 "regenerative NMOS"
    nmos Mln2 outb outa x2 vss 2u 0.13u 1 "regenerative NMOS"
    pmos Mlp1 outa outb vdd vdd 2u 0.13u 1 "regenerative PMOS"
    pmos Mlp2 outb outa vdd vdd 2u 0.13u 1 "regenerative PMOS"
    pmos Mpa outa strobe vdd vdd 1u 0.13u 1 "precharge"
    pmos Mpb outb strobe vdd vdd 1u 0.13u 1 "precharge"
    pmos Mpx1 x1 strobe vdd vdd 1u 0.13u 1 "precharge of the pair's drain"
    pmos Mpx2 x2 strobe vdd vdd 1u 0.13u 1 "precharge of the pair's drain"
    wire_load Cw_outa outa 2f
    wire_load Cw_outb outb 2f

    section "Output inverters, equal loads on outa and outb"
    inverter Iouta outa set 1u 2u 1 "same as Ioutb, so the latch sees no load imbalance"
    inverter Ioutb outb reset 1u 2u 1 "same as Iouta"

    section "SR latch, cleared while cmp_en is low"
    nor3 Gq reset qb enb q 1u 3u "reset or cmp_en low clears q"
    nor2 Gqb set q qb 1u 2u "set drives qb low"
    wire_load Cw_q q 5f
    close_cell
}

# True and complement drivers from an active-low net
proc driver {name low true complement} {
    inverter ${name}1 $low ${name}_a 1u 2u 1 "first stage, light load on the gate"
    inverter ${name}2 ${name}_a ${name}_b 2u 4u 1 "taper"
    inverter ${name}3 ${name}_b $true 8u 16u 4 "drives about 0.5 pF of switch gates"
    inverter ${name}4 $low ${name}_c 2u 4u 1 "taper, one stage short to line up with $true"
    inverter ${name}5 ${name}_c $complement 8u 16u 4 "drives about 0.5 pF of switch gates"
    wire_load Cw_$true $true 30f
    wire_load Cw_$complement $complement 30f
}

# Phase buffers and DAC decode
proc clocking {} {
    open_cell clocking "Phase buffers and DAC decode"
    ports in {p1in p1ein p2in p2ein bias_en qhi qlo}
    ports out {p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb sel0 sel0b seln selnb dhi dlo}
    ports inout {vdd vss}

    foreach phase {p1 p1e p2 p2e} {
        section "Gated buffer for $phase"
        nand2 G$phase bias_en ${phase}in ${phase}_low 1u 1u "gate ahead of the buffers, bias_en next to the output"
        driver D$phase ${phase}_low $phase ${phase}b
    }

    section "Decode, qhi takes priority so that one select at most is high"
    inverter Iqhi qhi qhi_b 0.5u 1u 1 "light load on the comparator"
    inverter Iqlo qlo qlo_b 0.5u 1u 1 "light load on the comparator"
    nand2 Gselp Dp2_a qhi selp_low 1u 1u "p2 and qhi"
    nand3 Gsel0 Dp2_a qlo qhi_b sel0_low 1u 1u "p2 and qlo and not qhi"
    nand3 Gseln Dp2_a qlo_b qhi_b seln_low 1u 1u "p2 and not qlo and not qhi"
    driver Dselp selp_low selp selpb
    driver Dsel0 sel0_low sel0 sel0b
    driver Dseln seln_low seln selnb

    section "Decision outputs"
    inverter Idhi1 qhi dhi_b 0.5u 1u 1 "light load on the comparator"
    inverter Idhi2 dhi_b dhi 2u 4u 1 "drives the macro pin"
    inverter Idlo1 qlo dlo_b 0.5u 1u 1 "light load on the comparator"
    inverter Idlo2 dlo_b dlo 2u 4u 1 "drives the macro pin"
    close_cell
}

# Generate the cells named on the command line, or all of them
set cells {flip_network comparator clocking}
if {$argc > 0} { set cells $argv }
foreach cell $cells { $cell }
