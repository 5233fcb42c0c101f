* divider bench, whole feedback chain

* feedback divider, I clocks it and Q its dummy
Xfb ipl inl qpl qnl fb id1 id2 idm1 idm2 ic2c rst_n vdd_div 0 fb_divider
Xfbl fbl fb vdd 0 sg13g2_inv_1 ; detector input load
