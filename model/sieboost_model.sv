// sieboost real-number model
//
// Real-valued ports are SystemVerilog variable ports (input real, output real), which Icarus 13
// accepts with -g2012. Every equation is integrated by forward Euler at a fixed step of step_ns;
// the module needs `timescale 1ns/1ps. Parameter defaults are the typical corner's block runs; the
// model bench writes each corner's values.
`timescale 1ns / 1ps

module sieboost_model #(
    parameter real step_ns = 10.0,

    // oscillator: frequency against VIN at osc_ibias_ref_a, lowest VIN first
    parameter real osc_vin0_v = 0.458,
    parameter real osc_vin1_v = 0.478,
    parameter real osc_vin2_v = 0.498,
    parameter real osc_vin3_v = 0.528,
    parameter real osc_vin4_v = 0.558,
    parameter real osc_vin5_v = 0.598,
    parameter real osc_vin6_v = 0.598,
    parameter real osc_vin7_v = 0.598,
    parameter real osc_f0_hz = 1.865e6,
    parameter real osc_f1_hz = 1.294e6,
    parameter real osc_f2_hz = 1.097e6,
    parameter real osc_f3_hz = 1.043e6,
    parameter real osc_f4_hz = 1.019e6,
    parameter real osc_f5_hz = 0.990e6,
    parameter real osc_f6_hz = 0.990e6,
    parameter real osc_f7_hz = 0.990e6,
    parameter real osc_vin_stop_v = 0.449,
    parameter real osc_k_ibias = 0.93,
    parameter real osc_ibias_ref_a = 100e-9,
    parameter real t_first_clock_s = 3.92e-6,

    // pump: Thevenin source of the charged pump, charge state, VIN current
    parameter real pump_voc0_v = 0.026,
    parameter real pump_voc_per_vin = 2.935,
    parameter real pump_voc_per_mhz_v = -0.018,
    parameter real pump_r_ssl_ohm_mhz = 17.1e3,
    parameter real pump_r_edge_ohm_v_per_mhz = 407.0,
    parameter real pump_v_knee_v = 0.43,
    parameter real pump_t_start_s = 1.0e-6,
    parameter real pump_tau_fill_s = 0.67e-6,
    parameter real pump_c_fill_f = 136e-12,
    parameter real pump_isw0_a = 0.93e-6,
    parameter real pump_isw_a_per_v_mhz = 11.7e-6,
    parameter real pump_gain = 3.0,
    parameter real c_res_f = 31.3e-12,

    // por and the VPUMP domain
    parameter real por_rise_v = 1.414,
    parameter real por_fall_v = 0.2,
    parameter real t_rdy_bias_s = 7.57e-6,
    parameter real vpump_r_off_ohm = 8.25e6,

    // LDO, divider and the load's capacitance
    parameter real ldo_k_reg = 2.015,
    parameter real t_ldo_delay_s = 11.6e-6,
    parameter real ldo_slew_v_per_s = 98.6e3,
    parameter real ldo_i_limit_a = 16.5e-6,
    parameter real ldo_r_dropout_ohm = 17.6e3,
    parameter real ldo_iq_a = 0.60e-6,
    parameter real ldo_r_discharge_ohm = 468e3,
    parameter real ldo_tau_s = 0.5e-6,
    parameter real div_r_ohm = 1.85e6,
    parameter real c_out_f = 50e-12,

    // PGOOD comparator: thresholds as multiples of VREF, rising delay
    parameter real pg_k_rise = 1.830,
    parameter real pg_k_fall = 1.737,
    parameter real t_cmp_s = 1.43e-6,

    // host inputs: settled within this share over this time before EN rises
    parameter real settle_share = 0.02,
    parameter real settle_window_s = 1e-6
) (
    input  real  vin,        // pin voltage (V)
    input  logic en,
    input  real  vref,       // V
    input  real  ibias,      // A into the pin
    input  real  iload,      // A drawn from VOUT by the chip
    output real  vout,       // V
    output logic pgood,
    output real  ivin,       // A drawn from VIN
    output logic violation,
    output real  vpump,      // V
    output logic clk,        // the ring's clock, also the controller's
    output logic clk_first,  // high from the first clock after EN rises
    output logic rdy,
    output logic cmp
);
  localparam real DT = step_ns * 1e-9;
  localparam int HISTORY = 4096;
  localparam int WINDOW = (settle_window_s / DT) < HISTORY ? int'(settle_window_s / DT) : HISTORY;

  // state
  real osc_vin_v[0:7];
  real osc_f_hz[0:7];
  real t_now, t_en, t_rdy, t_above;
  real f_hz, bias_scale, phase, fill, fill_step, voc, rout, i_pump, i_pass, v_ramp, v_target;
  real vpump_step, vref_at_en, ibias_at_en, vref_low, vref_high, ibias_low, ibias_high;
  real vref_seen[0:HISTORY-1];
  real ibias_seen[0:HISTORY-1];
  int seen_count, seen_next;
  logic running, pumping, warm, en_before, ready, por_ok, ldo_on, cmp_raw, en_last, pg;

  initial begin
    osc_vin_v = '{osc_vin0_v, osc_vin1_v, osc_vin2_v, osc_vin3_v, osc_vin4_v, osc_vin5_v, osc_vin6_v, osc_vin7_v};
    osc_f_hz = '{osc_f0_hz, osc_f1_hz, osc_f2_hz, osc_f3_hz, osc_f4_hz, osc_f5_hz, osc_f6_hz, osc_f7_hz};
    vout = 0.0;
    vpump = 0.0;
    ivin = 0.0;
    phase = 0.0;
    fill = 0.0;
    v_ramp = 0.0;
    t_en = 0.0;
    t_rdy = 0.0;
    t_above = 0.0;
    seen_count = 0;
    seen_next = 0;
    {clk, clk_first, rdy, cmp, running, por_ok, ldo_on, cmp_raw, violation, pgood} = '0;
    en_last = 1'b0;
    en_before = 1'b0;
    warm = 1'b0;
  end

  // frequency table, linear between points and flat beyond its ends
  function automatic real table_hz(input real v);
    table_hz = osc_f_hz[0];
    for (int i = 1; i < 8; i++) begin
      if (v >= osc_vin_v[i]) table_hz = osc_f_hz[i];
      else if (v > osc_vin_v[i-1] && osc_vin_v[i] > osc_vin_v[i-1]) begin
        table_hz = osc_f_hz[i-1] + (osc_f_hz[i] - osc_f_hz[i-1]) * (v - osc_vin_v[i-1]) / (osc_vin_v[i] - osc_vin_v[i-1]);
        break;
      end
    end
  endfunction

  function automatic real clamp(input real x, input real low, input real high);
    clamp = x < low ? low : (x > high ? high : x);
  endfunction

  function automatic real magnitude(input real x);
    magnitude = x < 0.0 ? -x : x;
  endfunction

  ctrl controller (.clk(clk), .rdy(rdy), .cmp(cmp), .pg(pg));

  always #(step_ns) begin
    t_now = $realtime * 1e-9;

    // EN edges: VREF and IBIAS must have been settled over the window before, and stay so
    if (en && !en_last) begin
      t_en = t_now;
      vref_at_en = vref;
      ibias_at_en = ibias;
      vref_low = vref;
      vref_high = vref;
      ibias_low = ibias;
      ibias_high = ibias;
      for (int i = 0; i < seen_count; i++) begin
        vref_low = vref_seen[i] < vref_low ? vref_seen[i] : vref_low;
        vref_high = vref_seen[i] > vref_high ? vref_seen[i] : vref_high;
        ibias_low = ibias_seen[i] < ibias_low ? ibias_seen[i] : ibias_low;
        ibias_high = ibias_seen[i] > ibias_high ? ibias_seen[i] : ibias_high;
      end
      violation = 1'b0;
      if (vref_high - vref_low > settle_share * magnitude(vref) || ibias_high - ibias_low > settle_share * magnitude(ibias)) begin
        violation = 1'b1;
        $display("sieboost_model: violation at %0.3f us: VREF or IBIAS not settled within %0.1f %% over the %0.2f us before EN rose (VREF %0.4f to %0.4f V, IBIAS %0.4g to %0.4g A)",
                 t_now * 1e6, settle_share * 100, settle_window_s * 1e6, vref_low, vref_high, ibias_low, ibias_high);
      end
    end
    if (en && !violation && (magnitude(vref - vref_at_en) > settle_share * magnitude(vref_at_en) ||
                             magnitude(ibias - ibias_at_en) > settle_share * magnitude(ibias_at_en))) begin
      violation = 1'b1;
      $display("sieboost_model: violation at %0.3f us: VREF or IBIAS moved while EN is high (VREF %0.4f V, %0.4f V at EN; IBIAS %0.4g A, %0.4g A at EN)",
               t_now * 1e6, vref, vref_at_en, ibias, ibias_at_en);
    end

    // keep the last settle_window_s of VREF and IBIAS while EN is low
    if (!en) begin
      vref_seen[seen_next] = vref;
      ibias_seen[seen_next] = ibias;
      seen_next = (seen_next + 1) % WINDOW;
      if (seen_count < WINDOW) seen_count++;
    end else begin
      seen_count = 0;
      seen_next = 0;
    end
    en_last = en;

    // oscillator: f = table(VIN) (IBIAS / IBIAS_ref)^k, stopped below the stop level; the pump moves
    // charge from pump_t_start after EN (the ring's release edges), the clock output runs from
    // t_first_clock; both delays scale inversely with IBIAS
    f_hz = (ibias > 0.0) ? table_hz(vin) * (ibias / osc_ibias_ref_a) ** osc_k_ibias : 0.0;
    bias_scale = osc_ibias_ref_a / (ibias > 0.0 ? ibias : 1e-30);
    pumping = en && vin >= osc_vin_stop_v && f_hz > 0.0 && t_now - t_en >= pump_t_start_s * bias_scale;
    running = pumping && t_now - t_en >= t_first_clock_s * bias_scale;
    if (running) begin
      clk = phase < 0.5;
      if (clk) clk_first = 1'b1;
      phase = phase + f_hz * DT;
      if (phase >= 1.0) phase = phase - 1.0;
    end else begin
      clk = 1'b0;
      if (!en) begin
        phase = 0.0;
        clk_first = 1'b0;
      end
    end

    // pump: charge state, Voc = (a0 + a1 VIN + a2 f) state, Rout = r_ssl / f + r_edge f / (VIN - v_knee)
    fill_step = pumping ? (1.0 - fill) * DT / pump_tau_fill_s : (en ? 0.0 : -fill * DT / pump_tau_fill_s);
    fill = fill + fill_step;
    if (pumping) begin
      voc = (pump_voc0_v + pump_voc_per_vin * vin + pump_voc_per_mhz_v * f_hz * 1e-6) * fill;
      rout = pump_r_ssl_ohm_mhz / (f_hz * 1e-6) + pump_r_edge_ohm_v_per_mhz * f_hz * 1e-6 / clamp(vin - pump_v_knee_v, 0.01, 10.0);
      i_pump = clamp((voc - vpump) / rout, 0.0, 1.0);
    end else begin
      i_pump = 0.0;
    end

    // por: releases on a rising VPUMP, holds down to its fall level. When EN rises with VPUMP already
    // above the release level, rdy also waits t_rdy_bias for the bias mirrors; from a cold start
    // VPUMP is the later of the two
    if (en && !en_before) warm = vpump >= por_rise_v;
    en_before = en;
    if (!en || vpump < por_fall_v) por_ok = 1'b0;
    else if (vpump >= por_rise_v) por_ok = 1'b1;
    ready = en && por_ok && (!warm || t_now - t_en >= t_rdy_bias_s);
    if (!rdy && ready) t_rdy = t_now;
    rdy = ready;

    // LDO: after its delay the target ramps at the slew to VREF times k_reg, and stays below VPUMP less
    // the output current times r_dropout; the pass current is limited
    if (!rdy) begin
      ldo_on = 1'b0;
      v_ramp = 0.0;
    end else if (!ldo_on && t_now - t_rdy >= t_ldo_delay_s) begin
      ldo_on = 1'b1;
      v_ramp = vout;
    end
    if (ldo_on) begin
      v_ramp = v_ramp + ldo_slew_v_per_s * DT;
      v_target = v_ramp < ldo_k_reg * vref ? v_ramp : ldo_k_reg * vref;
      if (v_target > vpump - (iload + vout / div_r_ohm) * ldo_r_dropout_ohm)
        v_target = vpump - (iload + vout / div_r_ohm) * ldo_r_dropout_ohm;
      i_pass = clamp(c_out_f * (v_target - vout) / ldo_tau_s + iload + vout / div_r_ohm, 0.0, ldo_i_limit_a);
    end else begin
      i_pass = 0.0;
    end

    // VPUMP and VOUT
    vpump_step = (i_pump - i_pass - (en ? ldo_iq_a : vpump / vpump_r_off_ohm)) * DT / c_res_f;
    vpump = clamp(vpump + vpump_step, 0.0, 10.0);
    vout = clamp(vout + (i_pass - iload - vout / div_r_ohm - (en ? 0.0 : vout / ldo_r_discharge_ohm)) * DT / c_out_f,
                 0.0, 10.0);

    // VIN current: the pump's gain times its output, switching, and the charge that follows VPUMP
    ivin = pumping ? pump_gain * i_pump + pump_isw0_a + pump_isw_a_per_v_mhz * vin * f_hz * 1e-6 +
                     pump_c_fill_f * clamp(vpump_step, 0.0, 1.0) / DT : 0.0;

    // comparator: hysteresis on VOUT against VREF, rises t_cmp after the crossing, falls at once
    if (!rdy || vout < pg_k_fall * vref) cmp_raw = 1'b0;
    else if (vout >= pg_k_rise * vref) begin
      if (!cmp_raw) t_above = t_now;
      cmp_raw = 1'b1;
    end
    cmp = cmp_raw && t_now - t_above >= t_cmp_s;

    // outbuf: PGOOD from the controller, held low while EN is low
    pgood = pg && en;
  end
endmodule
