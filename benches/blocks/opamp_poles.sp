* dogts_opamp as the buffer: small-signal values, poles and zeros at the operating point

* The supply, the enable and the core's output level are ideal sources;
* the core's R2 is the source impedance and the ADC input the load.
vdda vdda 0 {vdd}
venh enhsrc 0 {vdd}
renh enhsrc enh 2k
xbias enh 0 ib1 ib2 ib3 isu vdda 0 dogts_bias
vib1 vdda ib1 0
vib3 vdda ib3 0
visu vdda isu 0
bvoutc voutc 0 v=3.0e-3*(temper+273.15)
xr2 voutc inp 0 rppd w=2e-6 l=1300e-6
xquiet vquiet spare enh 0 vdda 0 dogts_quiet
xamp inp out out ib2 enh vquiet vdda 0 dogts_opamp
xhold out 0 0 0 sg13_hv_nmos w=2e-6 l=0.5e-6
rswitch out adc 500
cadc adc 0 10p

* copies of Rz and Cc, to read their values at this corner
vrz rza 0 dc 1 ac 0
xrz1 rza q1 0 rppd w=2e-6 l=20e-6
xrz2 q1 q2 0 rppd w=2e-6 l=20e-6
xrz3 q2 q3 0 rppd w=2e-6 l=20e-6
xrz4 q3 q4 0 rppd w=2e-6 l=20e-6
xrz5 q4 q5 0 rppd w=2e-6 l=20e-6
xrz6 q5 q6 0 rppd w=2e-6 l=20e-6
xrz7 q6 q7 0 rppd w=2e-6 l=20e-6
xrz8 q7 q8 0 rppd w=2e-6 l=20e-6
xrz9 q8 q9 0 rppd w=2e-6 l=20e-6
xrz10 q9 q10 0 rppd w=2e-6 l=20e-6
xrz11 q10 q11 0 rppd w=2e-6 l=20e-6
xrz12 q11 0 0 rppd w=2e-6 l=20e-6
vcc ccp 0 dc 0 ac 1

* replica of one side of the first-stage load at 2 uA, as in the buffer, for the stack's gm
istack 0 sa dc 2u ac 1
xsa sa sa sb 0 sg13_hv_nmos w=12u l=10u
xsb sb sa sc 0 sg13_hv_nmos w=12u l=10u
xsc sc sa 0 0 sg13_hv_nmos w=12u l=10u
xcc ccp 0 cap_cmim w=60e-6 l=60e-6

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
optran 0 0 0 10n 40u 0
op
let rz = -1/i(vrz)
set rz_value = "$&rz"
ac lin 1 1 1
let gmstack = 1/real(v(sa))
set gmstack_value = "$&gmstack"
ac lin 1 1meg 1meg
let rz = $rz_value
let gmstack = $gmstack_value
* each pair side and each load level is two parallel halves
let gm1 = @n.xamp.xp2a.nsg13_hv_pmos[gm] + @n.xamp.xp2b.nsg13_hv_pmos[gm]
let gm6 = @n.xamp.xn6.nsg13_hv_nmos[gm]
let gds1 = @n.xamp.xp2a.nsg13_hv_pmos[gds] + @n.xamp.xp2b.nsg13_hv_pmos[gds]
let gds4 = @n.xamp.xn4a1.nsg13_hv_nmos[gds] + @n.xamp.xn4a2.nsg13_hv_nmos[gds]
let r1 = 1/(gds1 + gds4)
let r2 = 1/(@n.xamp.xn6.nsg13_hv_nmos[gds] + 10*@n.xamp.xps1.nsg13_hv_pmos[gds])

* first-stage output: pair and load drains, second-stage gate, clamp
let cpair = @n.xamp.xp2a.nsg13_hv_pmos[cjd] + @n.xamp.xp2a.nsg13_hv_pmos[cgdol] + @n.xamp.xp2b.nsg13_hv_pmos[cjd] + @n.xamp.xp2b.nsg13_hv_pmos[cgdol]
let cload = @n.xamp.xn4a1.nsg13_hv_nmos[cjd] + @n.xamp.xn4a1.nsg13_hv_nmos[cgdol] + @n.xamp.xn4a2.nsg13_hv_nmos[cjd] + @n.xamp.xn4a2.nsg13_hv_nmos[cgdol]
let c1 = cpair + cload + @n.xamp.xn6.nsg13_hv_nmos[cgg] + @n.xamp.xnc.nsg13_hv_nmos[cjd]
* mirror node: the twelve load gates and the pair drain
let cgload = @n.xamp.xn3a1.nsg13_hv_nmos[cgg] + @n.xamp.xn3a2.nsg13_hv_nmos[cgg] + @n.xamp.xn4a1.nsg13_hv_nmos[cgg] + @n.xamp.xn4a2.nsg13_hv_nmos[cgg]
let cmirror = 3*cgload + @n.xamp.xp1a.nsg13_hv_pmos[cjd] + @n.xamp.xp1b.nsg13_hv_pmos[cjd]
* output: ADC, the inverting input's gate and the output devices
let cl = 10e-12 + @n.xamp.xp1a.nsg13_hv_pmos[cgg] + @n.xamp.xp1b.nsg13_hv_pmos[cgg] + @n.xamp.xn6.nsg13_hv_nmos[cjd] + @n.xhold.nsg13_hv_nmos[cjd]

let cc = abs(imag(i(vcc)))/(2*pi*1e6)

let gbw_hz = gm1/(2*pi*cc)
let p1_hz = 1/(2*pi*r1*gm6*r2*cc)
let p2_hz = gm6*cc/(2*pi*(c1*cl + cc*(c1 + cl)))
let zero_hz = 1/(2*pi*cc*(rz - 1/gm6))
let rz_pole_hz = 1/(2*pi*rz*c1)
let doublet_pole_hz = gmstack/(2*pi*cmirror)
let doublet_zero_hz = 2*doublet_pole_hz
echo "gm1_s = $&gm1"
echo "gm6_s = $&gm6"
echo "rz_ohm = $&rz"
echo "gm_load_s = $&gmstack"
echo "cc_f = $&cc"
echo "c1_f = $&c1"
echo "cl_f = $&cl"
echo "cmirror_f = $&cmirror"
echo "gbw_hz = $&gbw_hz"
echo "p1_hz = $&p1_hz"
echo "p2_hz = $&p2_hz"
echo "zero_hz = $&zero_hz"
echo "rz_pole_hz = $&rz_pole_hz"
echo "doublet_pole_hz = $&doublet_pole_hz"
echo "doublet_zero_hz = $&doublet_zero_hz"
.endc
.end
