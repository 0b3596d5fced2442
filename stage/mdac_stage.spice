* firmdac 1.5-bit MDAC stage

.subckt mdac_stage vinp vinn voutp voutn vrefp vrefn vcm ibias clk p1 p1e p2 p2e en
+ ready d_hi d_lo vdd vss

* wake-up sequencer, kit standard cells
xseq clk en bias_en cm_rst cmp_en ready vdd vss sequencer

* phase buffers and D decode
xclocking p1 p1e p2 p2e bias_en qhi qlo p1i p1b p1ei p1eb p2i p2b p2ei p2eb
+ selp selpb sel0 sel0b seln selnb d_hi d_lo vdd vss clocking

* flip-around capacitor network
xnetwork vinp vinn sump sumn voutp voutn vrefp vrefn vcm vcmi p1i p1b p1ei p1eb p2i p2b
+ selp selpb sel0 sel0b seln selnb vdd vss flip_network

* amplifier with its common-mode loop and bias
* sump carries the p-side charge, so it drives the inverting input of outp
xcore sumn sump voutp voutn vcm vcmi ibias bias_en cm_rst p1i p1b p2i p2b vdd vss ota_core

* comparators at +Vref/4 and -Vref/4
* The low comparator swaps its references, which moves its threshold to -Vref/4.
xcomparator_high vinp vinn vrefp vrefn vcm p1i p1b p1ei p2ei p2eb cmp_en qhi vdd vss comparator
xcomparator_low vinp vinn vrefn vrefp vcm p1i p1b p1ei p2ei p2eb cmp_en qlo vdd vss comparator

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

.ends mdac_stage
