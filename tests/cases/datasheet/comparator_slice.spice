* made-up committed view for the datasheet tests
.subckt comparator_slice inp inn outp outn vdd vss
.ends
