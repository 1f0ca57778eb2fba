* SCIRA top level: core, arrays, drivers and conversion control

.subckt scira_adc VDDA VDDD VSS VREF VINP VINN CLK RST_N MODE8 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DMODE DVALID

* core
xcore VINP VINN TOPP TOPN SAMPLE CLKC SEL8 OUTP OUTN VDDA VSS scira_core

* arrays
xdacp TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VREF VSS scira_cdac
xdacn TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREF VSS scira_cdac

* bottom-plate drivers, scaled with the bit weight down to a unit inverter
xdrvp8 DRVP8 BP8 VREF VSS scira_driver m=8
xdrvp7 DRVP7 BP7 VREF VSS scira_driver m=4
xdrvp6 DRVP6 BP6 VREF VSS scira_driver m=2
xdrvp5 DRVP5 BP5 VREF VSS scira_driver m=1
xdrvp4 DRVP4 BP4 VREF VSS scira_driver m=1
xdrvp3 DRVP3 BP3 VREF VSS scira_driver m=1
xdrvp2 DRVP2 BP2 VREF VSS scira_driver m=1
xdrvp1 DRVP1 BP1 VREF VSS scira_driver m=1
xdrvp0 DRVP0 BP0 VREF VSS scira_driver m=1
xdrvn8 DRVN8 BN8 VREF VSS scira_driver m=8
xdrvn7 DRVN7 BN7 VREF VSS scira_driver m=4
xdrvn6 DRVN6 BN6 VREF VSS scira_driver m=2
xdrvn5 DRVN5 BN5 VREF VSS scira_driver m=1
xdrvn4 DRVN4 BN4 VREF VSS scira_driver m=1
xdrvn3 DRVN3 BN3 VREF VSS scira_driver m=1
xdrvn2 DRVN2 BN2 VREF VSS scira_driver m=1
xdrvn1 DRVN1 BN1 VREF VSS scira_driver m=1
xdrvn0 DRVN0 BN0 VREF VSS scira_driver m=1

* equal loads on OUTP and OUTN
xbop OUTP VSS VSS VDDD VDDD outp_b sky130_fd_sc_hd__buf_2
xbon OUTN VSS VSS VDDD VDDD outn_b sky130_fd_sc_hd__buf_2

* conversion control in co-simulation
* The d_cosim model scira_ctrl_dut is declared by the testbench, which names the Icarus image.
* CLK, RST_N and MODE8 reach the bridge straight from the pins: no analog block
* reads them, and kit buffers there, with the bench's kit drivers of those pins,
* took two fifths of every whole-circuit run's time.
abin [CLK RST_N MODE8 outp_b outn_b] [clk_x rstn_x mode8_x outp_x outn_x] scira_bridge_in
actl [clk_x rstn_x mode8_x outp_x outn_x] [sample_x clkc_x sel8_x dp8_x dp7_x dp6_x dp5_x dp4_x dp3_x dp2_x dp1_x dp0_x dn8_x dn7_x dn6_x dn5_x dn4_x dn3_x dn2_x dn1_x dn0_x dout9_x dout8_x dout7_x dout6_x dout5_x dout4_x dout3_x dout2_x dout1_x dout0_x dmode_x dvalid_x] scira_ctrl_dut
about [sample_x clkc_x sel8_x] [sample_d clkc_d sel8_d] scira_bridge_out
* The plate bridge inverts, because each driver input is reached through a kit
* inverter.
aplate [dp8_x dp7_x dp6_x dp5_x dp4_x dp3_x dp2_x dp1_x dp0_x dn8_x dn7_x dn6_x dn5_x dn4_x dn3_x dn2_x dn1_x dn0_x] [dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d] scira_bridge_inv
* The codes go to the pins straight from the bridge. No analog block reads
* them, so kit buffers there would only slow every whole-circuit run.
apins [dout9_x dout8_x dout7_x dout6_x dout5_x dout4_x dout3_x dout2_x dout1_x dout0_x dmode_x dvalid_x] [DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DMODE DVALID] scira_bridge_pin
.model scira_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model scira_bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model scira_bridge_inv dac_bridge out_low={vdd} out_high=0 t_rise=100p t_fall=100p
.model scira_bridge_pin dac_bridge out_low=0 out_high={vdd} t_rise=300p t_fall=300p

* logic outputs through kit cells
xbsam sample_d VSS VSS VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_4
xbclc clkc_d VSS VSS VDDD VDDD CLKC sky130_fd_sc_hd__clkbuf_4
xbsel sel8_d VSS VSS VDDD VDDD SEL8 sky130_fd_sc_hd__buf_2
xbdp8 dp8_d VSS VSS VDDD VDDD DRVP8 sky130_fd_sc_hd__inv_1
xbdp7 dp7_d VSS VSS VDDD VDDD DRVP7 sky130_fd_sc_hd__inv_1
xbdp6 dp6_d VSS VSS VDDD VDDD DRVP6 sky130_fd_sc_hd__inv_1
xbdp5 dp5_d VSS VSS VDDD VDDD DRVP5 sky130_fd_sc_hd__inv_1
xbdp4 dp4_d VSS VSS VDDD VDDD DRVP4 sky130_fd_sc_hd__inv_1
xbdp3 dp3_d VSS VSS VDDD VDDD DRVP3 sky130_fd_sc_hd__inv_1
xbdp2 dp2_d VSS VSS VDDD VDDD DRVP2 sky130_fd_sc_hd__inv_1
xbdp1 dp1_d VSS VSS VDDD VDDD DRVP1 sky130_fd_sc_hd__inv_1
xbdp0 dp0_d VSS VSS VDDD VDDD DRVP0 sky130_fd_sc_hd__inv_1
xbdn8 dn8_d VSS VSS VDDD VDDD DRVN8 sky130_fd_sc_hd__inv_1
xbdn7 dn7_d VSS VSS VDDD VDDD DRVN7 sky130_fd_sc_hd__inv_1
xbdn6 dn6_d VSS VSS VDDD VDDD DRVN6 sky130_fd_sc_hd__inv_1
xbdn5 dn5_d VSS VSS VDDD VDDD DRVN5 sky130_fd_sc_hd__inv_1
xbdn4 dn4_d VSS VSS VDDD VDDD DRVN4 sky130_fd_sc_hd__inv_1
xbdn3 dn3_d VSS VSS VDDD VDDD DRVN3 sky130_fd_sc_hd__inv_1
xbdn2 dn2_d VSS VSS VDDD VDDD DRVN2 sky130_fd_sc_hd__inv_1
xbdn1 dn1_d VSS VSS VDDD VDDD DRVN1 sky130_fd_sc_hd__inv_1
xbdn0 dn0_d VSS VSS VDDD VDDD DRVN0 sky130_fd_sc_hd__inv_1

* estimated wire loads of the routes from the logic to the core, about 150 um
* of met1/met2 each
cwsa SAMPLE VSS 15f
cwck CLKC VSS 10f
cwsl SEL8 VSS 6f

* estimated wire loads: 60 to 120 um of met1/met2 from the logic to each driver
cwdp8 DRVP8 VSS 8f
cwdp7 DRVP7 VSS 8f
cwdp6 DRVP6 VSS 8f
cwdp5 DRVP5 VSS 8f
cwdp4 DRVP4 VSS 8f
cwdp3 DRVP3 VSS 8f
cwdp2 DRVP2 VSS 8f
cwdp1 DRVP1 VSS 8f
cwdp0 DRVP0 VSS 8f
cwdn8 DRVN8 VSS 8f
cwdn7 DRVN7 VSS 8f
cwdn6 DRVN6 VSS 8f
cwdn5 DRVN5 VSS 8f
cwdn4 DRVN4 VSS 8f
cwdn3 DRVN3 VSS 8f
cwdn2 DRVN2 VSS 8f
cwdn1 DRVN1 VSS 8f
cwdn0 DRVN0 VSS 8f
cwop OUTP VSS 5f
cwon OUTN VSS 5f
.ends scira_adc
