* sram_bitcell: 6T cell built from two half-cells
.subckt sram_bitcell bl blb wl vdd vss
xleft qb q bl wl vdd vss sram_halfcell
xright q qb blb wl vdd vss sram_halfcell
.ends
