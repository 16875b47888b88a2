clock generator: non-overlap gaps and early-phase leads, after a supply ramp with clk low
.param tclk=312.5n tramp=2u tclk0=2.5u
.param tstop={tclk0 + 2*tclk + 20n}

* supply and clock
vdig0 vdig 0 pwl(0 0 {tramp} {vdig})
vclk clk0 0 pulse(0 {vdig} {tclk0} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk0 clk 50

xclk clk phs phsb phse phseb phi phib phie phieb vdig 0 luazero_clockgen

* next stages: switch gates and logic inputs
cl_phs phs 0 120f
cl_phsb phsb 0 120f
cl_phi phi 0 120f
cl_phib phib 0 120f
cl_phse phse 0 40f
cl_phseb phseb 0 40f
cl_phie phie 0 40f
cl_phieb phieb 0 40f

.csparam vlogic={vdig}
.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam tclk0={tclk0}
.csparam tclk={tclk}
.save v(vdig) v(phs) v(phse) v(phi) v(phie)
.control
tran 0.1n $&tstop 0 1n

* start-up: phase S stays low, and phase I follows vdig over the last quarter of the ramp
* The logic is undefined below about 0.55 V of vdig at ss_cold, and the delay line wakes up
* one cell after the other there, so phase I is checked only once vdig is past 0.8 V.
let lo = 0.1*vlogic
let mid = 0.5*vlogic
let awake = 0.75*tramp
let settled = tclk0 - 1n
let droop_i = v(phi) - v(vdig)
let droop_ie = v(phie) - v(vdig)
let s_max = 1
let se_max = 1
let i_droop = -1
let ie_droop = -1
meas tran s_max max v(phs) from=0 to=$&settled
meas tran se_max max v(phse) from=0 to=$&settled
meas tran i_droop min droop_i from=$&awake to=$&settled
meas tran ie_droop min droop_ie from=$&awake to=$&settled
if max(s_max, se_max) > mid
  echo "error: phase S rose during start-up"
  quit 1
end
if min(i_droop, ie_droop) < -lo
  echo "error: phase I did not follow the supply ramp"
  quit 1
end

* edges of the second period: I to S at its rising clk edge, S to I at its falling one
* Every result starts at -1, because a failed measure keeps the value that it had.
let from_is = tclk0 + tclk - 10n
let from_si = tclk0 + 1.5*tclk - 10n
let t_phi_fall = -1
let t_phie_fall = -1
let t_phs_rise = -1
let t_phse_rise = -1
let t_phs_fall = -1
let t_phse_fall = -1
let t_phi_rise = -1
let t_phie_rise = -1
let m_phi_fall = -1
let m_phie_fall = -1
let m_phs_fall = -1
let m_phse_fall = -1
meas tran t_phi_fall when v(phi)=$&lo fall=1 from=$&from_is
meas tran t_phie_fall when v(phie)=$&lo fall=1 from=$&from_is
meas tran t_phs_rise when v(phs)=$&lo rise=1 from=$&from_is
meas tran t_phse_rise when v(phse)=$&lo rise=1 from=$&from_is
meas tran t_phs_fall when v(phs)=$&lo fall=1 from=$&from_si
meas tran t_phse_fall when v(phse)=$&lo fall=1 from=$&from_si
meas tran t_phi_rise when v(phi)=$&lo rise=1 from=$&from_si
meas tran t_phie_rise when v(phie)=$&lo rise=1 from=$&from_si
meas tran m_phi_fall when v(phi)=$&mid fall=1 from=$&from_is
meas tran m_phie_fall when v(phie)=$&mid fall=1 from=$&from_is
meas tran m_phs_fall when v(phs)=$&mid fall=1 from=$&from_si
meas tran m_phse_fall when v(phse)=$&mid fall=1 from=$&from_si
let edges = vector(12)
let edges[0] = t_phi_fall
let edges[1] = t_phie_fall
let edges[2] = t_phs_rise
let edges[3] = t_phse_rise
let edges[4] = t_phs_fall
let edges[5] = t_phse_fall
let edges[6] = t_phi_rise
let edges[7] = t_phie_rise
let edges[8] = m_phi_fall
let edges[9] = m_phie_fall
let edges[10] = m_phs_fall
let edges[11] = m_phse_fall
if vecmin(edges) < 0
  echo "error: an edge of the measured period is missing"
  quit 1
end

* gaps from the last falling phase at 10 % to the first rising one, leads at 50 %
let gap_is_ns = (min(t_phs_rise, t_phse_rise) - max(t_phi_fall, t_phie_fall))*1e9
let gap_si_ns = (min(t_phi_rise, t_phie_rise) - max(t_phs_fall, t_phse_fall))*1e9
let lead_s_ns = (m_phs_fall - m_phse_fall)*1e9
let lead_i_ns = (m_phi_fall - m_phie_fall)*1e9
let gap_ns = min(gap_is_ns, gap_si_ns)
let lead_ns = min(lead_s_ns, lead_i_ns)
print gap_is_ns gap_si_ns lead_s_ns lead_i_ns gap_ns lead_ns
.endc
.end
