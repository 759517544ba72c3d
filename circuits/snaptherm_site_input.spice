.subckt snaptherm_site_input avdd vss ibias_op vptat_site

* LINE FILTER
* 2 pF, 200 ns with R_P, against edges coupled into the line from the power stage
XCF vptat_site vss cap_cmim w=36.5u l=36.5u

* BLEED
* About 8 nA, 1/1300 of the 10 uA in the ibias_op diode. An open line then
* rises to avdd and the count leaves its range, instead of holding its last
* voltage on XCF. In use it adds under 1 mV through R_P, PTAT, which the trim
* takes out.
XMBL vptat_site ibias_op avdd avdd sg13_hv_pmos w=0.5u l=80u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends
