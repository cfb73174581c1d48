* otter_column
.subckt otter_column pd rd rst sel col out_ref out_sig az_l hold_ref_l hold_sig_l range_l
+ ibias vpix_rst vcm vtaper vdda vdd_l vssa

* pixel, column and reset loop
xpixel pd rd rst sel col vdda vssa otter_pixel
xcolsrc col vbn startup vssa otter_colsrc
xota vref_rst col rd rdref vbp_ptat vdda vssa otter_rst_ota

* double sampling and hold
xdsamp col ds_out vcm az az_b range range_b vbn vbp vcasn vcasp vdda vssa otter_dsamp
xhold ds_out out_ref out_sig hold_ref hold_ref_b hold_sig hold_sig_b vbp vdda vssa otter_hold

* bias lines
xbias ibias vpix_rst vref_rst vtaper rdref vbn vbp vbp_ptat vcasn vcasp startup vdda vssa otter_bias

* switch clocks
xaz_buf az_in az_l vdd_l vssa sg13g2_buf_2
xaz_inv az_in_b az_l vdd_l vssa sg13g2_inv_2
xaz_ls az_in az_in_b az az_b vdda vssa otter_lvlshift
xhold_ref_buf hold_ref_in hold_ref_l vdd_l vssa sg13g2_buf_2
xhold_ref_inv hold_ref_in_b hold_ref_l vdd_l vssa sg13g2_inv_2
xhold_ref_ls hold_ref_in hold_ref_in_b hold_ref hold_ref_b vdda vssa otter_lvlshift
xhold_sig_buf hold_sig_in hold_sig_l vdd_l vssa sg13g2_buf_2
xhold_sig_inv hold_sig_in_b hold_sig_l vdd_l vssa sg13g2_inv_2
xhold_sig_ls hold_sig_in hold_sig_in_b hold_sig hold_sig_b vdda vssa otter_lvlshift
xrange_buf range_in range_l vdd_l vssa sg13g2_buf_2
xrange_inv range_in_b range_l vdd_l vssa sg13g2_inv_2
xrange_ls range_in range_in_b range range_b vdda vssa otter_lvlshift
.ends
