* colbuf top level

.subckt colbuf VDD VSS IBIAS IN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* bias, input pair and trim
* The reference diode's gate is the IBIAS pin, so IBIAS is the NB bias line.
xbias VDD VSS IBIAS NC PC colbuf_bias
xinput VDD VSS IN OUT IBIAS NC PC PB colbuf_input
xtrimdac VDD VSS IBIAS NC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PB colbuf_trimdac

* comparators and output stage
xcmpp VDD VSS PB PC IBIAS NC OUT GP colbuf_cmpp
xcmpn VDD VSS PB PC IBIAS NC OUT GN colbuf_cmpn
xoutput VDD VSS GP GN OUT colbuf_output

* estimated wire load
* Schematic view only: these stand for routing that the extraction will
* replace once the buffer is drawn.
cwire_pb PB VSS 50f
cwire_gp GP VSS 20f
cwire_gn GN VSS 20f
cwire_out OUT VSS 100f

.ends colbuf
