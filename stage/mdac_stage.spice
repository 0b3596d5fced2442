* firmdac 1.5-bit MDAC stage

* Stage body, one supply pin a block
* The power-down bench meters each block through these pins. The macro below
* ties them all to its one vdd pin.
.subckt mdac_body vinp vinn voutp voutn vrefp vrefn vcm ibias clk p1 p1e p2 p2e en
+ ready d_hi d_lo vdd_sequencer vdd_clocking vdd_network vdd_core vdd_comparator_high
+ vdd_comparator_low vss

* wake-up sequencer, kit standard cells
xseq clk en bias_en cm_rst cmp_en ready vdd_sequencer vss sequencer

* phase buffers and D decode
xclocking p1 p1e p2 p2e bias_en qhi qlo p1i p1b p1ei p1eb p2i p2b p2ei p2eb
+ selp selpb sel0 sel0b seln selnb d_hi d_lo vdd_clocking vss clocking

* flip-around capacitor network
xnetwork vinp vinn sump sumn voutp voutn vrefp vrefn vcm vcmi p1i p1b p1ei p1eb p2i p2b
+ selp selpb sel0 sel0b seln selnb vdd_network vss flip_network

* amplifier with its common-mode loop and bias
* sump carries the p-side charge, so it drives the inverting input of outp
xcore sumn sump voutp voutn voutp voutn vcm vcmi ibias bias_en cm_rst p1i p1b p2i p2b
+ vdd_core vss ota_core

* comparators at +Vref/4 and -Vref/4
* The low comparator swaps its references, which moves its threshold to -Vref/4.
xcomparator_high vinp vinn vrefp vrefn vcm p1i p1b p1ei p2ei p2eb cmp_en qhi
+ vdd_comparator_high vss comparator
xcomparator_low vinp vinn vrefn vrefp vcm p1i p1b p1ei p2ei p2eb cmp_en qlo
+ vdd_comparator_low vss comparator

* estimated wiring between blocks
xwire_sump sump vss cparasitic c=8f
xwire_sumn sumn vss cparasitic c=8f
xwire_voutp voutp vss cparasitic c=25f
xwire_voutn voutn vss cparasitic c=25f
xwire_vinp vinp vss cparasitic c=30f
xwire_vinn vinn vss cparasitic c=30f
xwire_vcmi vcmi vss cparasitic c=10f
xwire_qhi qhi vss cparasitic c=5f
xwire_qlo qlo vss cparasitic c=5f

.ends mdac_body

* The macro
.subckt mdac_stage vinp vinn voutp voutn vrefp vrefn vcm ibias clk p1 p1e p2 p2e en
+ ready d_hi d_lo vdd vss
xbody vinp vinn voutp voutn vrefp vrefn vcm ibias clk p1 p1e p2 p2e en ready d_hi d_lo
+ vdd vdd vdd vdd vdd vdd vss mdac_body
.ends mdac_stage
