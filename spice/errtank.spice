* Errtank top level: two-band 2.4 GHz complementary LC VCO

.include spiral.spice

.subckt errtank VDD VSS EN BAND VTUNE IBIAS OUTP OUTN

* BIAS AND CORE
xtail VDD IBIAS EN TOP VB VSS errtank_tail
xcore VDD TOP TP TN VB VSS errtank_core

* TANK
* The core's drains are the hub; the spiral, varactors, bank and buffers hang off it on met4.
xind TPL TNL VSS errtank_spiral
xvar VDD TPV TNV VTUNE VSS errtank_var
xbank VDD BAND TPB TNB VSS errtank_bank

* OUTPUT BUFFERS
xbufp VDD EN TP OUTP VSS errtank_buf
xbufn VDD EN TN OUTN VSS errtank_buf

* TANK WIRING
* Estimates for the met4 runs between blocks, 6 um wide: 150 um to the varactors and to the bank,
* 50 um to the spiral's ports, each with its capacitance at the far end.
RWTPV TP TPV sky130_fd_pr__res_generic_m4 w=6 l=150
RWTNV TN TNV sky130_fd_pr__res_generic_m4 w=6 l=150
RWTPB TP TPB sky130_fd_pr__res_generic_m4 w=6 l=150
RWTNB TN TNB sky130_fd_pr__res_generic_m4 w=6 l=150
RWTPL TP TPL sky130_fd_pr__res_generic_m4 w=6 l=50
RWTNL TN TNL sky130_fd_pr__res_generic_m4 w=6 l=50
CWTPV TPV VSS 10f
CWTNV TNV VSS 10f
CWTPB TPB VSS 10f
CWTNB TNB VSS 10f
CWTPL TPL VSS 5f
CWTNL TNL VSS 5f
CWTOP TOP VSS 10f
CWVB VB VSS 10f
CWOUTP OUTP VSS 5f
CWOUTN OUTN VSS 5f

* MIM BOTTOM PLATES
* The kit's MIM model leaves out the metal3 plate's capacitance to substrate: 12.4 aF/um2 and
* 41 aF/um of edge from Magic's sky130 extraction rules, on each plate that is not on a rail, in the
* blocks still simulated as schematics. The drawn blocks' extraction holds their own.
CBPBUFP xbufp.GATE VSS 3.8f
CBPBUFN xbufn.GATE VSS 3.8f

.ends errtank
