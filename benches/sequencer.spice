* sequencer in icarus
aseq_in [clk_a rst_n_a start_a long_a range_a] [clk_d rst_n_d start_d long_d range_d] to_logic
aseq [clk_d rst_n_d start_d long_d range_d]
+ [row_sel_d row_rst_d row_taper_d az_d hold_ref_d hold_sig_d range_hi_d busy_d valid_d] otter_seq
aseq_out [row_sel_d row_rst_d row_taper_d az_d hold_ref_d hold_sig_d range_hi_d valid_d]
+ [row_sel_a row_rst_a row_taper_a az_a hold_ref_a hold_sig_a range_hi_a valid_a] to_analog
.model otter_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/otter_seq.vvp"]
.model to_logic adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef=0 t_rise=1n t_fall=1n

* logic drivers into the column and the row driver
xaz_drv az_l az_a hold_on vdrv_l 0 sg13g2_or2_2
xhold_ref_drv hold_ref_l hold_ref_a hold_on vdrv_l 0 sg13g2_or2_2
xhold_sig_drv hold_sig_l hold_sig_a hold_on vdrv_l 0 sg13g2_or2_2
xrange_drv range_l range_hi_a vdrv_l 0 sg13g2_buf_2
xrow_sel_drv row_sel_l row_sel_a hold_on vdrv_l 0 sg13g2_or2_2
xrow_rst_drv row_rst_l row_rst_a hold_on vdrv_l 0 sg13g2_or2_2
xrow_taper_drv row_taper_l row_taper_a vdrv_l 0 sg13g2_buf_2
