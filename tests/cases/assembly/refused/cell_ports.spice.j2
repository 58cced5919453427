* instances of small_ota, whose six ports get five nets in one and seven in the other
.subckt cell_ports inp inn out tail vdd vss spare
xfew inp inn out vdd vss small_ota
xmany inp inn out tail vdd vss spare small_ota
.ends cell_ports
