// Static model of the Iliref reference: VREF against temperature, supply and trim code.
`include "disciplines.vams"

module iliref(VDD, VSS, VREF, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4);
  inout VDD, VSS, VREF, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
  electrical VDD, VSS, VREF, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;

  // DTMOSTS: D1, ONE D2 UNIT, ONE D3 FINGER
  // V(I, T) = a + b T + c T ln(T / T0) + UT (n(T) x + k(T) x^2), x = ln(I / Iref(T)),
  // Iref PTAT, and a straight line beyond law_span either side
  parameter real d1_a_v = 0.3;
  parameter real d1_b_v_per_k = 0.0;
  parameter real d1_c_v_per_k = -5e-4;
  parameter real d1_n = 1.2;
  parameter real d1_n_per_k = 0.0;
  parameter real d1_k = 0.0;
  parameter real d1_k_per_k = 0.0;
  parameter real d1_iref_a = 0.8e-6 from (0:inf);
  parameter real d2_a_v = 0.3;
  parameter real d2_b_v_per_k = 0.0;
  parameter real d2_c_v_per_k = -5e-4;
  parameter real d2_n = 1.2;
  parameter real d2_n_per_k = 0.0;
  parameter real d2_k = 0.0;
  parameter real d2_k_per_k = 0.0;
  parameter real d2_iref_a = 0.2e-6 from (0:inf);
  parameter real d3_a_v = 0.3;
  parameter real d3_b_v_per_k = 0.0;
  parameter real d3_c_v_per_k = -5e-4;
  parameter real d3_n = 1.5;
  parameter real d3_n_per_k = 0.0;
  parameter real d3_k = 0.0;
  parameter real d3_k_per_k = 0.0;
  parameter real d3_iref_a = 0.33e-6 from (0:inf);

  // FIXED RPPD PARTS AT 27 C
  parameter real r1_fixed_ohm = 145e3 from (0:inf);
  parameter real r2_fixed_ohm = 72e3 from (0:inf);
  parameter real rp_fixed_ohm = 22e3 from (0:inf);
  parameter real r3a_ohm = 120e3 from (0:inf);
  parameter real r3b_ohm = 60e3 from (0:inf);
  parameter real rout_ohm = 192e3 from (0:inf);
  parameter real rppd_tc1_per_k = 1.7e-4;
  parameter real rppd_tc2_per_k2 = 0.0;

  // TRIM LADDERS AT 27 C: R = base + unit x code
  parameter real r1_base_ohm = 1e3 from [0:inf);
  parameter real r1_unit_ohm = 1.2e3;
  parameter real r2_base_ohm = 0.5e3 from [0:inf);
  parameter real r2_unit_ohm = 0.6e3;
  parameter real rp_base_ohm = 0.2e3 from [0:inf);
  parameter real rp_unit_ohm = 0.14e3;
  parameter real base_tc1_per_k = 1.7e-4;
  parameter real base_tc2_per_k2 = 0.0;
  parameter real unit_tc1_per_k = 1.7e-4;
  parameter real unit_tc2_per_k2 = 0.0;

  // SWITCH GATE CURRENT
  // An on switch (its bit at 0) passes its gate current down the ladder below it, which
  // lifts the ladder top by I x unit x (code mod 2^bit). Bit 0 sits on VSS and is left out.
  // I = leak at 27 C and leak_vdd_v, times exp(law in dT and dV).
  parameter real r1_leak1_a = 0.0;
  parameter real r1_leak2_a = 0.0;
  parameter real r1_leak3_a = 0.0;
  parameter real r1_leak4_a = 0.0;
  parameter real r2_leak1_a = 0.0;
  parameter real r2_leak2_a = 0.0;
  parameter real r2_leak3_a = 0.0;
  parameter real r2_leak4_a = 0.0;
  parameter real rp_leak1_a = 0.0;
  parameter real rp_leak2_a = 0.0;
  parameter real rp_leak3_a = 0.0;
  parameter real rp_leak4_a = 0.0;
  parameter real leak_per_k = 0.0;
  parameter real leak_per_k2 = 0.0;
  parameter real leak_per_v = 0.0;
  parameter real leak_per_v2 = 0.0;
  parameter real leak_per_kv = 0.0;
  parameter real leak_vdd_v = 1.2;

  // SOURCE UNIT RATIOS: B to two A units, C to half an A unit, VREF to one A unit
  parameter real mb = 1.0;
  parameter real mb_per_k = 0.0;
  parameter real mb_per_k2 = 0.0;
  parameter real mc = 1.0;
  parameter real mc_per_k = 0.0;
  parameter real mc_per_k2 = 0.0;
  parameter real mr = 1.0;
  parameter real mr_per_k = 0.0;
  parameter real mr_per_k2 = 0.0;

  // OP-AMP INPUT ERROR VA - VB AND LINE SENSITIVITY
  parameter real voff_v = 0.0;
  parameter real voff_v_per_k = 0.0;
  parameter real voff_v_per_k2 = 0.0;
  parameter real line_per_v = 0.0;
  parameter real line_vdd_v = 1.2;

  parameter real law_span = 2.0 from (0:inf);
  parameter real tnom_k = 300.15 from (0:inf);
  parameter integer iterations = 60 from [20:200];

  analog function real dtmost_v;
    input level, n, k, ut, x, span;
    real level, n, k, ut, x, span, xs;
    begin
      xs = x;
      if (xs > span) xs = span;
      if (xs < -span) xs = -span;
      dtmost_v = level + ut * (n * xs + k * xs * xs + (n + 2.0 * k * xs) * (x - xs));
    end
  endfunction

  real temp, dt, ut, tr;
  real d1_ref, d1_nt, d1_kt, d1_iref_t, d2_ref, d2_nt, d2_kt, d2_iref_t, d3_ref, d3_nt, d3_kt, d3_iref_t;
  real f_fixed, f_base, f_unit;
  real r1, r2, rp, r3a, r3b, rout;
  integer bit0, bit1, bit2, bit3, bit4, lower2, lower3, lower4;
  real dv, f_leak, v1, v2, vp;
  real m_b, m_c, m_r, voff;
  integer code, k, j;
  real id1_lo, id1_hi, id1, va, vb, id2, id2_lo, id2_hi, id3, id3_lo, id3_hi, vc, unit, node_b, node_c;
  real mid, g;
  real iout;
  integer bracketed;

  analog begin
    temp = $temperature;
    dt = temp - tnom_k;
    ut = 1.380649e-23 * temp / 1.602176634e-19;  // exact SI values, as the fitting code uses
    tr = temp / tnom_k;

    // TRIM CODE FROM THE PINS
    bit0 = 0;
    bit1 = 0;
    bit2 = 0;
    bit3 = 0;
    bit4 = 0;
    if (V(TRIM0, VSS) > 0.5 * V(VDD, VSS)) bit0 = 1;
    if (V(TRIM1, VSS) > 0.5 * V(VDD, VSS)) bit1 = 1;
    if (V(TRIM2, VSS) > 0.5 * V(VDD, VSS)) bit2 = 1;
    if (V(TRIM3, VSS) > 0.5 * V(VDD, VSS)) bit3 = 1;
    if (V(TRIM4, VSS) > 0.5 * V(VDD, VSS)) bit4 = 1;
    lower2 = bit0 + 2 * bit1;
    lower3 = lower2 + 4 * bit2;
    lower4 = lower3 + 8 * bit3;
    code = lower4 + 16 * bit4;

    // RESISTORS AT TEMPERATURE
    f_fixed = 1.0 + rppd_tc1_per_k * dt + rppd_tc2_per_k2 * dt * dt;
    f_base = 1.0 + base_tc1_per_k * dt + base_tc2_per_k2 * dt * dt;
    f_unit = 1.0 + unit_tc1_per_k * dt + unit_tc2_per_k2 * dt * dt;
    r1 = r1_fixed_ohm * f_fixed + r1_base_ohm * f_base + r1_unit_ohm * code * f_unit;
    r2 = r2_fixed_ohm * f_fixed + r2_base_ohm * f_base + r2_unit_ohm * code * f_unit;
    rp = rp_fixed_ohm * f_fixed + rp_base_ohm * f_base + rp_unit_ohm * code * f_unit;
    r3a = r3a_ohm * f_fixed;
    r3b = r3b_ohm * f_fixed;
    rout = rout_ohm * f_fixed;

    // LADDER TOPS LIFTED BY THE SWITCHES' GATE CURRENT
    dv = V(VDD, VSS) - leak_vdd_v;
    f_leak = f_unit * exp(leak_per_k * dt + leak_per_k2 * dt * dt + leak_per_v * dv + leak_per_v2 * dv * dv
                          + leak_per_kv * dt * dv);
    v1 = f_leak * r1_unit_ohm * ((1 - bit1) * r1_leak1_a * bit0 + (1 - bit2) * r1_leak2_a * lower2
                                 + (1 - bit3) * r1_leak3_a * lower3 + (1 - bit4) * r1_leak4_a * lower4);
    v2 = f_leak * r2_unit_ohm * ((1 - bit1) * r2_leak1_a * bit0 + (1 - bit2) * r2_leak2_a * lower2
                                 + (1 - bit3) * r2_leak3_a * lower3 + (1 - bit4) * r2_leak4_a * lower4);
    vp = f_leak * rp_unit_ohm * ((1 - bit1) * rp_leak1_a * bit0 + (1 - bit2) * rp_leak2_a * lower2
                                 + (1 - bit3) * rp_leak3_a * lower3 + (1 - bit4) * rp_leak4_a * lower4);

    // DTMOST LAWS AT TEMPERATURE
    d1_ref = d1_a_v + d1_b_v_per_k * temp + d1_c_v_per_k * temp * ln(tr);
    d1_nt = d1_n + d1_n_per_k * dt;
    d1_kt = d1_k + d1_k_per_k * dt;
    d1_iref_t = d1_iref_a * tr;
    d2_ref = d2_a_v + d2_b_v_per_k * temp + d2_c_v_per_k * temp * ln(tr);
    d2_nt = d2_n + d2_n_per_k * dt;
    d2_kt = d2_k + d2_k_per_k * dt;
    d2_iref_t = d2_iref_a * tr;
    d3_ref = d3_a_v + d3_b_v_per_k * temp + d3_c_v_per_k * temp * ln(tr);
    d3_nt = d3_n + d3_n_per_k * dt;
    d3_kt = d3_k + d3_k_per_k * dt;
    d3_iref_t = d3_iref_a * tr;

    m_b = mb + mb_per_k * dt + mb_per_k2 * dt * dt;
    m_c = mc + mc_per_k * dt + mc_per_k2 * dt * dt;
    m_r = mr + mr_per_k * dt + mr_per_k2 * dt * dt;
    voff = voff_v + voff_v_per_k * dt + voff_v_per_k2 * dt * dt;

    // CORE OPERATING POINT
    // The op-amp holds VA - VB at voff. For a trial D1 current: D1 sets VA, D2 with RP
    // and the lift of LP sets the D2 current from VB, node C balances D3 against R3A, R3B and its half
    // unit, and node A gives the unit current. The residual of node B rises with ID1
    // through the one operating point; the zero-current state lies below the bracket.
    id1_lo = 2e-8;
    id1_hi = 2e-5;
    bracketed = 0;
    unit = 0.0;
    node_b = 0.0;
    for (k = 0; k < iterations; k = k + 1) begin
      id1 = sqrt(id1_lo * id1_hi);
      va = dtmost_v(d1_ref, d1_nt, d1_kt, ut, ln(id1 / d1_iref_t), law_span);
      vb = va - voff;

      id2_lo = 1e-15;
      id2_hi = (vb - vp) / (8.0 * rp);
      if (id2_hi < 2e-15) id2_hi = 2e-15;
      for (j = 0; j < iterations; j = j + 1) begin
        id2 = sqrt(id2_lo * id2_hi);
        g = dtmost_v(d2_ref, d2_nt, d2_kt, ut, ln(id2 / d2_iref_t), law_span) + 8.0 * id2 * rp + vp - vb;
        if (g > 0) id2_hi = id2; else id2_lo = id2;
      end
      id2 = sqrt(id2_lo * id2_hi);

      id3_lo = 1e-12;
      id3_hi = 1e-4;
      for (j = 0; j < iterations; j = j + 1) begin
        id3 = sqrt(id3_lo * id3_hi);
        vc = dtmost_v(d3_ref, d3_nt, d3_kt, ut, ln(id3 / d3_iref_t), law_span);
        node_c = m_c * 0.5 * ((va - v1) / r1 + id1 + (va - vc) / r3a) + (va - vc) / r3a + (vb - vc) / r3b - 2.0 * id3;
        if (node_c > 0) id3_lo = id3; else id3_hi = id3;
      end
      id3 = sqrt(id3_lo * id3_hi);
      vc = dtmost_v(d3_ref, d3_nt, d3_kt, ut, ln(id3 / d3_iref_t), law_span);

      unit = (va - v1) / r1 + id1 + (va - vc) / r3a;
      node_b = m_b * 2.0 * unit - (vb - v2) / r2 - 8.0 * id2 - (vb - vc) / r3b;
      if (node_b > 0) begin
        id1_hi = id1;
        bracketed = bracketed + 1;
      end else
        id1_lo = id1;
    end

    // OUTPUT: the VREF source unit into ROUT
    // A residual that never turned positive has no operating point in the bracket, and
    // the output is left at zero so that no figure comes from it.
    if (bracketed > 0 && bracketed < iterations)
      iout = m_r * unit * (1.0 + line_per_v * (V(VDD, VSS) - line_vdd_v));
    else
      iout = 0.0;
    I(VREF, VSS) <+ V(VREF, VSS) / rout - iout;
  end
endmodule
