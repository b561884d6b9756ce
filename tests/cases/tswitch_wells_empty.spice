* tswitch_wells: a cell with no isolated well, a test case for the bench runner
.subckt tswitch_wells vss
.ends tswitch_wells
