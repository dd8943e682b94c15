* loop bench, whole transistor deck: every cell (pll/kanto_pll.spice), the modulator in Icarus.
* benches/loop.py fills @...@ for the pump-off probe and for the transistor run.
* reltol 2e-3, vntol 10 uV and abstol 100 pA cut the run by about 30 %; device bypass lost a
* divider edge and stays off.
.options method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5 rshunt=1e10 itl1=500
* rshunt 10 GOhm on every node (100 pA a volt, about 0.1 ps of static phase on the filter) and 500
* Newton steps: with signoff's start-up settings the operating point failed by Newton, gmin and
* source stepping at tt; with these Newton alone found it
* vdd comes from the corner's header ($SIGNOFF_HEADER)
* the analog top with the bench's pump-current meter (benches/loop.py, metered_top)
@TOP@
Vsup vdd 0 {vdd}
@SOURCES_REF@
Ven en 0 {vdd}
Vfast fast 0 0
Vpre pre 0 0
Vpreh preh 0 0
Vbyp byp 0 0
@SOURCES@
@XPLL@
Cload ckout 0 @LOAD@
* gate-only sources get a resistive load (timestep too small otherwise)
Rlen en 0 10k
Rlfast fast 0 10k
Rlpen pen 0 10k
Rlpre pre 0 10k
Rlpreh preh 0 10k
Rlbyp byp 0 10k
@COSIM@
* the dtc code and the ratio code as numbers, for the log
Bcode code 0 V={(v(d0)+2*v(d1)+4*v(d2)+8*v(d3)+16*v(d4)+32*v(d5)+64*v(d6)+128*v(d7)+256*v(d8))/vdd}
Bpcode pcode 0 V={(v(p0)+2*v(p1)+4*v(p2)+8*v(p3))/vdd}
.ic @IC@
* an earlier run's operating point, where the bench has one (the whole deck's is fragile)
@NODESET@
.control
* ngspice cuts trtol from 7 to 1 for any XSPICE device (the modulator): the whole deck took about
* 1.5 times as long at tt (its ring moved 0.03 %), so the default is set back
set xtrtol=7
tran 20p @STOP@
set wr_singlescale
wrdata @DATA@ v(ref) v(fb) v(divout) v(code) v(vctrl) i(vsup) v(xpll.fbck) v(pcode) i(v.xpll.vcpo) v(xpll.xlf.nc1) @HELD@
.endc
