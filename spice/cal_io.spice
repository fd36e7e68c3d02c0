* cal_logic behind kit stdcell buffers on vreg

* The d_cosim model cal_cosim is defined in the top deck, because only the deck
* gets $ROOT replaced and the model needs the library's absolute path.

.subckt cal_io clk pg early code0 code1 code2 code3 done vreg vss

* input buffers
xin_clk clk_buf clk vreg vss sg13g2_buf_1
xin_pg pg_buf pg vreg vss sg13g2_buf_1
xin_early early_buf early vreg vss sg13g2_buf_1

* analog to digital
abridge_in [clk_buf pg_buf early_buf] [clk_d pg_d early_d] cal_adc
.model cal_adc adc_bridge in_low=0.55 in_high=0.65 rise_delay=20p fall_delay=20p

* rst_n and pg both come from pg
alogic [early_d pg_d pg_d clk_d] [done_d code3_d code2_d code1_d code0_d] cal_cosim

* digital to analog
abridge_out [done_d code3_d code2_d code1_d code0_d] [done_a code3_a code2_a code1_a code0_a] cal_dac
.model cal_dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

* output buffers
xout_done done done_a vreg vss sg13g2_buf_1
xout_code3 code3 code3_a vreg vss sg13g2_buf_1
xout_code2 code2 code2_a vreg vss sg13g2_buf_1
xout_code1 code1 code1_a vreg vss sg13g2_buf_1
xout_code0 code0 code0_a vreg vss sg13g2_buf_1

.ends cal_io
