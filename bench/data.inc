* FIXED DATA
xdrive_a din_a data_a vddd 0 sg13g2_buf_1
xdrive_b din_b data_b vddd 0 sg13g2_buf_1
vdata_a data_a 0 0
vdata_b data_b 0 {vdd}
