* ---------------------------------------------------------------------------
* jerra_powerdown.spice   power-down input buffer
* ---------------------------------------------------------------------------

.subckt jerra_powerdown vdd vss pd pdx pdx_b

* first inverter, pd to pdx_b
xmp1 pdx_b pd  vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 pdx_b pd  vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second inverter, pdx_b to pdx, each device drawn as two units of the first
xmp2 pdx   pdx_b vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 pdx   pdx_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends jerra_powerdown
