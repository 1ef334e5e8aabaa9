# expect bit_errors > 0
s/^xdrive_b din_b data_b vddd 0 sg13g2_buf_1$/xdrive_b din_b 0 vddd 0 sg13g2_buf_1/
