* made-up committed view for the datasheet tests
.subckt comparator_preamp inp inn outp outn vdd vss
.ends
