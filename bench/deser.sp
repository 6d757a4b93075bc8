Deserialiser release and word capture across the taps
.include ../netlist/ckdiv.spice
.include ../netlist/deser4.spice
.include deser/stimulus.spice

* D9 is the lag of the tap 9 sck behind ck1g, line and mux together.
.param d9=1.9n
.csparam first_edge={first_edge}

* SUPPLY
Vdd vdd 0 {vdd}

* CK1G
* Stand-in for the clock buffer. The clock moves with d9 and sck stays put, so the stimulus
* file serves every d9.
Vck1g ck1g_src 0 PULSE(0 {vdd} {first_edge - d9 - 20p} 40p 40p 460p 1n)
Rck1g ck1g_src ck1g 50
Cw_ck1g ck1g 0 40f $ wire estimate

* RESETS
* The divider reset falls half a UI after a ck1g edge. The deserialiser reset is a CK250
* signal from the logic and falls half a UI after the ck1g edge that raises CK250, two cycles
* after the first one.
Vdiv_rst div_rst_src 0 PWL(0 {vdd} {first_edge - d9 + 2.5n} {vdd} {first_edge - d9 + 2.6n} 0)
Rdiv_rst div_rst_src div_rst 1k
Vrst rst_src 0 PWL(0 {vdd} {first_edge - d9 + 11.5n} {vdd} {first_edge - d9 + 11.6n} 0)
Rrst rst_src rst 1k

* SCK AND SAMPLES
* sck stands in for the line and the data mux. d and e stand in for the data and edge
* samplers, whose outputs change a sampler delay after their own clock edges.
Rsck sck_src sck 300
Cw_sck sck 0 15f $ wire estimate
Rd d_src d 1k
Cw_d d 0 5f $ wire estimate
Re e_src e 1k
Cw_e e 0 5f $ wire estimate

* DEVICES UNDER TEST
Xdiv ck1g div_rst ck250 ck125 vdd 0 ckdiv
Xdata d sck ck250 rst q0 q1 q2 q3 vdd 0 deser4
Xedge e sck ck250 rst e0 e1 e2 e3 vdd 0 deser4e

* logic inputs
Xload_q0 q0 load_q0 vdd 0 inv1
Xload_q1 q1 load_q1 vdd 0 inv1
Xload_q2 q2 load_q2 vdd 0 inv1
Xload_q3 q3 load_q3 vdd 0 inv1
Xload_e0 e0 load_e0 vdd 0 inv1
Xload_e1 e1 load_e1 vdd 0 inv1
Xload_e2 e2 load_e2 vdd 0 inv1
Xload_e3 e3 load_e3 vdd 0 inv1

.save v(vdd) v(ck250) v(ck125) v(q0) v(q1) v(q2) v(q3) v(e0) v(e1) v(e2) v(e3)
.save v(xdata.count_a) v(xedge.xdeser.count_a) v(sck) v(xedge.edge) v(xedge.sck_late) v(e)
.tran 5p {stop_time}

.control
set num_threads=1
run
linearize
let half = mean(v(vdd)) / 2
let step = time[1] - time[0]
let last = length(time) - 1
let edge_time = time[1,last]

* CLOCK EDGES
let ck_high = v(ck250) gt half
let ck_rise = ck_high[1,last] * (1 - ck_high[0,last - 1])
let ck_fall = ck_high[0,last - 1] * (1 - ck_high[1,last])
let word_high = v(xdata.count_a) gt half
let word_rise = word_high[1,last] * (1 - word_high[0,last - 1])
let edge_word_high = v(xedge.xdeser.count_a) gt half
let edge_word_rise = edge_word_high[1,last] * (1 - edge_word_high[0,last - 1])
meas tran ck_skew trig v(ck250) val=$&half rise=3 targ v(ck125) val=$&half rise=2
let ck_skew_ps = ck_skew * 1e12

* WORD CLOCK AGAINST CAPTURE
* For every capture edge after the first word clock edge, the time back to the last word
* clock edge and on to the next one. The word changes a clock to q after its clock.
let first_word = vecmin(edge_time + 1 - word_rise)
let lead_min = 1
let lag_min = 1
let phase_skew = 0
let capture = vecmin(edge_time + 1 - ck_rise * (edge_time gt first_word))
while capture lt time[last] - 4e-9
  let lead = capture - vecmax(edge_time * word_rise * (edge_time lt capture))
  let lag = vecmin(edge_time + 1 - word_rise * (edge_time gt capture)) - capture
  let lead_min = min(lead_min, lead)
  let lag_min = min(lag_min, lag)
  let edge_lead = capture - vecmax(edge_time * edge_word_rise * (edge_time lt capture))
  let phase_skew = max(phase_skew, abs(edge_lead - lead))
  let capture = vecmin(edge_time + 1 - ck_rise * (edge_time gt capture + 1e-12))
end
let capture_lead_min_ps = lead_min * 1e12
let capture_lag_min_ps = lag_min * 1e12
let edge_phase_skew_ps = phase_skew * 1e12

* EDGE RETIME
* The edge sample must reach the retime flop before the delayed sck, and the retimed sample
* the edge shift register before the next sck edge.
meas tran retime_delay trig v(sck) val=$&half rise=20 targ v(xedge.sck_late) val=$&half rise=20
let retime_delay_ps = retime_delay * 1e12
let late_high = v(xedge.sck_late) gt half
let late_rise = late_high[1,last] * (1 - late_high[0,last - 1])
let e_high = v(e) gt half
let e_change = abs(e_high[1,last] - e_high[0,last - 1])
let retime_setup = 1
let change = vecmin(edge_time + 1 - e_change * (edge_time gt first_word))
while change lt time[last] - 1e-9
  let slack = vecmin(edge_time + 1 - late_rise * (edge_time gt change)) - change
  let retime_setup = min(retime_setup, slack)
  let change = vecmin(edge_time + 1 - e_change * (edge_time gt change + 1e-12))
end
let retime_setup_min_ps = retime_setup * 1e12
let sck_high = v(sck) gt half
let sck_rise = sck_high[1,last] * (1 - sck_high[0,last - 1])
let retimed_high = v(xedge.edge) gt half
let retimed_change = abs(retimed_high[1,last] - retimed_high[0,last - 1])
let retime_slack = 1
let change = vecmin(edge_time + 1 - retimed_change * (edge_time gt first_word))
while change lt time[last] - 1e-9
  let slack = vecmin(edge_time + 1 - sck_rise * (edge_time gt change)) - change
  let retime_slack = min(retime_slack, slack)
  let change = vecmin(edge_time + 1 - retimed_change * (edge_time gt change + 1e-12))
end
let retime_slack_min_ps = retime_slack * 1e12

* WORDS
* Words are read at the CK250 falling edge after capture, from 24 ns on.
let first_fall = vecmin(edge_time + 1 - ck_fall * (edge_time gt 24e-9))
let words = floor((time[last] - first_fall - 100e-12) / 4e-9) + 1
let bits = vector(4 * words)
let edge_bits = vector(4 * words)
let word = 0
while word lt words
  let point = floor((first_fall + word * 4e-9) / step + 0.5)
  let bits[4 * word] = v(q0)[point] gt half
  let bits[4 * word + 1] = v(q1)[point] gt half
  let bits[4 * word + 2] = v(q2)[point] gt half
  let bits[4 * word + 3] = v(q3)[point] gt half
  let edge_bits[4 * word] = v(e0)[point] gt half
  let edge_bits[4 * word + 1] = v(e1)[point] gt half
  let edge_bits[4 * word + 2] = v(e2)[point] gt half
  let edge_bits[4 * word + 3] = v(e3)[point] gt half
  let word = word + 1
end

* SENT BITS
* PRBS7 as written by the stimulus script, bit n shifted in on sck edge n.
let sent_count = floor((time[last] - first_edge) / 1e-9) + 8
let sent = vector(sent_count + 7)
let index = 0
while index lt 7
  let sent[index] = 1
  let index = index + 1
end
while index lt sent_count + 7
  let sent[index] = sent[index - 7] + sent[index - 6] - 2 * sent[index - 7] * sent[index - 6]
  let index = index + 1
end

* ALIGNMENT AND LATENCY
* The first two words read at tap 9 fix the place of the words in the sent sequence.
let offset = -1
let candidate = 0
while candidate lt sent_count - 8
  let match = 1
  let bit = 0
  while bit lt 8
    if sent[candidate + 7 + bit] ne bits[bit]
      let match = 0
    end
    let bit = bit + 1
  end
  if match eq 1
    if offset lt 0
      let offset = candidate
    end
  end
  let candidate = candidate + 1
end
let newest_edge = first_edge + (offset + 3) * 1e-9
let first_capture = vecmax(edge_time * ck_rise * (edge_time lt first_fall))
let latency_ps = (first_capture - newest_edge) * 1e12

* WORD CHECK
* Every word must hold the next four bits sent, the edge words the same bits.
let word_errors = 0
let edge_word_errors = 0
let word = 0
while word lt words
  let wrong = 0
  let edge_wrong = 0
  let bit = 0
  while bit lt 4
    let expected = sent[offset + 7 + 4 * word + bit]
    if offset lt 0
      let expected = 2
    end
    if bits[4 * word + bit] ne expected
      let wrong = 1
    end
    if edge_bits[4 * word + bit] ne expected
      let edge_wrong = 1
    end
    let bit = bit + 1
  end
  let word_errors = word_errors + wrong
  let edge_word_errors = edge_word_errors + edge_wrong
  let word = word + 1
end

echo "words = $&words"
echo "word_errors = $&word_errors"
echo "edge_word_errors = $&edge_word_errors"
echo "latency_ps = $&latency_ps"
echo "capture_lead_min_ps = $&capture_lead_min_ps"
echo "capture_lag_min_ps = $&capture_lag_min_ps"
echo "edge_phase_skew_ps = $&edge_phase_skew_ps"
echo "retime_slack_min_ps = $&retime_slack_min_ps"
echo "retime_delay_ps = $&retime_delay_ps"
echo "retime_setup_min_ps = $&retime_setup_min_ps"
echo "ck_skew_ps = $&ck_skew_ps"
rusage all
.endc
.end
