* run at tt, 1.2 V, 27 C
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.2
.include cells.spice
.param vcm=0.44
VDD   vdd  0    {vdd}
VSS   vss  0    0
VCM   vcm  0    {vcm}
.nodeset v(out1p)={vcm} v(out1n)={vcm} v(out2p)={vcm} v(out2n)={vcm}
VIP   inp  vcm  dc 0 ac 0.5
VIN   inn  vcm  dc 0 ac 0.5 180
XDUT  vdd vss vcm inp inn out1p out1n out2p out2n resonator
XRNXP_1 out1p nxp_1 vss sky130_fd_pr__res_xhigh_po_2p85 l=10.17
XRNXP_2 nxp_1 vcm vss sky130_fd_pr__res_xhigh_po_2p85 l=10.17
XRNXN_1 out1n nxn_1 vss sky130_fd_pr__res_xhigh_po_2p85 l=10.17
XRNXN_2 nxn_1 vcm vss sky130_fd_pr__res_xhigh_po_2p85 l=10.17
CNP   out1p vss 5e-14
CNN   out1n vss 5e-14
CQP   out2p vss 5e-14
CQN   out2n vss 5e-14
.control
ac dec 2000 1meg 20meg
let response = vdb(out1p, out1n)
meas ac peak_db max response
let edge = peak_db - 3
meas ac low_hz when response=edge rise=1
meas ac high_hz when response=edge fall=last
let phase = 180 / pi * cph(v(out1p) - v(out1n))
meas ac phase_low find phase at=low_hz
meas ac phase_high find phase at=high_hz
let f0_mhz = sqrt(low_hz * high_hz) / 1e6
let q = f0_mhz * 1e6 / (high_hz - low_hz)
if phase_high > phase_low
let q = -q
end
print f0_mhz
print q
print peak_db
.endc
.param vdd=1.2
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
