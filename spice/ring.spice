* ring block
.subckt ring vtail iref_sw ring_rst ck VDD VSS
xreplica vtail iref_sw vbp vcas VDD VSS ring_replica

* three stages, the wrap crosses the pair
xstage1 stage3_n stage3_p vtail vcas vbp ring_rst stage1_p stage1_n VDD VSS ring_stage
xstage2 stage1_p stage1_n vtail vcas vbp VSS stage2_p stage2_n VDD VSS ring_stage
xstage3 stage2_p stage2_n vtail vcas vbp VSS stage3_p stage3_n VDD VSS ring_stage

xbuffer stage3_p stage3_n vtail ck VDD VSS ring_buffer

* wire estimates: the first drawn cut's extracted wiring on each net (Magic, capacitance
* only), scaled where the present devices are larger. Stage nodes: twice the first cut,
* because the drain fingers on each node went from 12 to 24 (diode and load from 2 to 8
* fingers each). vbp: four times, for 56 load and diode gate fingers against 14. Nets that run
* along the row's tracks (vcas, vtail, iref_sw, ring_rst, ck): 1.5 times, because the loads
* lengthen the row's PMOS half. The drawing must keep each net within its estimate.
cwire_stage1_p stage1_p VSS 70f
cwire_stage1_n stage1_n VSS 81f
cwire_stage2_p stage2_p VSS 67f
cwire_stage2_n stage2_n VSS 75f
* stage 3 also runs to the buffer
cwire_stage3_p stage3_p VSS 86f
cwire_stage3_n stage3_n VSS 91f
cwire_vbp vbp VSS 214f
cwire_vcas vcas VSS 103f
cwire_vtail vtail VSS 88f
cwire_iref_sw iref_sw VSS 73f
cwire_ring_rst ring_rst VSS 30f
cwire_ck ck VSS 6f
.ends ring
