* every hbm deck's record: the pad and the tester, both rails, the scr, each
* path's current and the core's nets; a deck with rail_second above zero runs
* the discharge again with that rail load and records d_up's current
.csparam tstop={tstop}
.csparam rail_second={rail_second}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(pad) i(vsense) v(held) v(vdd) v(vss) @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp]
save @r.xdut.rpar_d1[i] @r.xdut.rpar_d2[i] @r.xdut.rpar_up[i] @r.xdut.rpar_dn[i] @r.xdut.rpar_anode[i]
save v(xdut.xcore.det) v(xdut.xcore.pgate) v(xdut.xcore.ngate) v(xdut.pt_core) v(xdut.nt_core)
save v(xdut.xcore.xdriver.fire) v(xdut.xcore.xhold.tmr) v(xdut.xcore.xhold.kick) v(xdut.xcore.xhold.kickb)
tran 10p $&tstop 0 5n

let v_pad = v(pad)
let i_pad = i(vsense)
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
let v_src = v(held)
let v_det = v(xdut.xcore.det)
let v_vdd = v(vdd)
let i_d1 = @r.xdut.rpar_d1[i]
let i_d2 = @r.xdut.rpar_d2[i]
let i_up = @r.xdut.rpar_up[i]
let i_dn = @r.xdut.rpar_dn[i]
let i_scr = @r.xdut.rpar_anode[i]
let core_vdd = v(vdd)
let core_vss = v(vss)
let core_det = v(xdut.xcore.det)
let core_pgate = v(xdut.xcore.pgate)
let core_ngate = v(xdut.xcore.ngate)
let core_pt = v(xdut.pt_core)
let core_nt = v(xdut.nt_core)
let core_xdriver_fire = v(xdut.xcore.xdriver.fire)
let core_xhold_tmr = v(xdut.xcore.xhold.tmr)
let core_xhold_kick = v(xdut.xcore.xhold.kick)
let core_xhold_kickb = v(xdut.xcore.xhold.kickb)
wrdata hbm.txt v_pad i_pad ic_npn ic_pnp v_src v_det v_vdd i_d1 i_d2 i_up i_dn i_scr core_vdd core_vss core_det core_pgate core_ngate core_pt core_nt core_xdriver_fire core_xhold_tmr core_xhold_kick core_xhold_kickb
meas tran ipeak max i_pad
meas tran ivalley min i_pad
let peak_ma = max(abs(ipeak), abs(ivalley)) * 1000
echo "ipeak_ma = $&peak_ma"

if rail_second > 0
  alter crail = $&rail_second
  tran 10p 2u 0 5n
  let i_up = @r.xdut.rpar_up[i]
  wrdata hbm_rail.txt i_up
end
.endc
