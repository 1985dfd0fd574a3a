* SUPPLY AND REFERENCES
* A corner's own ibias_current comes after this default and replaces it.
.param ibias_current=10u
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias_current}
Vrefl vrefl_src 0 0.35
Rrefl vrefl_src vrefl 20
Vrefh vrefh_src 0 0.606
Rrefh vrefh_src vrefh 20
