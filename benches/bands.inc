* Band code table at typical: the code for each band centre
* VTEST rises with the code, because each code step switches in more tank capacitance.
.param code_10g0 = 11
.param code_11g0 = 6
.param code_12g0 = 3
