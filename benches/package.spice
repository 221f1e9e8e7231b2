* Package model of Tresar's supply and reference pins: bond wire and pin of vref and avdd, and the ground return
.subckt package avdd_source vref_source avdd vref avss ground
Lavdd avdd_source avdd_pin 2n
Ravdd avdd_pin avdd 1
Lvref vref_source vref_pin 2n
Rvref vref_pin vref 1
Lavss avss avss_pin 1n
Ravss avss_pin ground 0.5
.ends package
