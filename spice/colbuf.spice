* colbuf top level

.subckt colbuf VDD VSS IBIAS IN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* bias and input pair
* The reference diode's gate is the IBIAS pin, so IBIAS is the NB bias line.
xbias VDD VSS IBIAS NT PC PU ND PW colbuf_bias
xinput VDD VSS IN OUT IBIAS NT PW KA GP DX colbuf_input

* comparators and trim
xcmpp VDD VSS PU NT PC ND OUT KA GP colbuf_cmpp
xcmpn VDD VSS PU PC IBIAS NT OUT DX GN ND colbuf_cmpn
xtrimdac VDD VSS NT ND PC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 GP DX colbuf_trimdac

* output stage
xoutput VDD VSS NT PC GP GN OUT ND IN colbuf_output

.ends colbuf
