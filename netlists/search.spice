* Offset search logic
.subckt search_logic pd strobe decision t5 t4 t3 t2 t1 t0 cal_short cal_done vdd vss

* Sense the three inputs at half the supply
aadc [decision strobe pd] [ddecision dstrobe dpd] search_in
.model search_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=60p fall_delay=60p)

* Run the RTL, vectors listed most significant bit first
asearch [ddecision dstrobe dpd] [ddone dshort dt5 dt4 dt3 dt2 dt1 dt0] search_rtl
.model search_rtl d_cosim simulation="$ROOT/build/cosim/offset_search.so"

* Drive the outputs through kit buffers
adac [ddone dshort dt5 dt4 dt3 dt2 dt1 dt0] [rdone rshort r5 r4 r3 r2 r1 r0] search_out
.model search_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
xbuf_done cal_done rdone vdd vss sg13g2_buf_1
xbuf_short cal_short rshort vdd vss sg13g2_buf_1
xbuf5 t5 r5 vdd vss sg13g2_buf_1
xbuf4 t4 r4 vdd vss sg13g2_buf_1
xbuf3 t3 r3 vdd vss sg13g2_buf_1
xbuf2 t2 r2 vdd vss sg13g2_buf_1
xbuf1 t1 r1 vdd vss sg13g2_buf_1
xbuf0 t0 r0 vdd vss sg13g2_buf_1
.ends search_logic
