* The cells of bench rangeswitch
* alron_tia_pair, extracted by Magic
.subckt alron_tia_pair in_s g_s in_d g_d pk hi hi_b lo lo_b nb pb out_s out_d vdd vss
.ends
