* sigvtm_div: rail switch and rppd string that feed the sampler with a current set by VRAIL

* The string ends in the sampler diode of the ring, so VDIV sits at one Vgs and the string current is
* (VRAIL - Vgs)/R. In power-down the rail switch gate and n-well go to VRAIL.
.subckt sigvtm_div VRAIL VDIV PD VDD VSS

* Rail switch. At VRAIL 0.96 V a 20 um switch has 1.5 kOhm (tt) to 2.1 kOhm (ss); 160 um keeps its drop
* at 0.45 to 0.57% of the string there.
xsw vsw gate VRAIL VRAIL sg13_hv_pmos w=160u l=0.45u ng=20 ad=30p as=30p pd=180u ps=180u

* string, 40 kOhm in five equal segments
xr1 vsw s1 VSS rppd w=1u l=30.6u b=0
xr2 s1 s2 VSS rppd w=1u l=30.6u b=0
xr3 s2 s3 VSS rppd w=1u l=30.6u b=0
xr4 s3 s4 VSS rppd w=1u l=30.6u b=0
xr5 s4 VDIV VSS rppd w=1u l=30.6u b=0

* VDIV to ground in power-down, so that the long mirror devices are off
xpdn VDIV PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Switch gate from a cross-coupled level shifter on VRAIL, which draws nothing once it has switched. The
* lv pull-downs are cascoded by VDD because their drains see up to 1.5 V.
xip pdb PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xlp gate hold VRAIL VRAIL sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlpb hold gate VRAIL VRAIL sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlc gate VDD lc VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xln lc pdb VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcb hold VDD lcb VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlnb lcb PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends sigvtm_div
