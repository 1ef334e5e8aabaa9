`include "constants.vams"
`include "disciplines.vams"

module pcg_gen(PC, PC_B, EN, RANGE, CODE0, CODE1, CODE2, CODE3, VDD, VSS);
inout PC, PC_B, VDD, VSS;
input EN, RANGE, CODE0, CODE1, CODE2, CODE3;
electrical PC, PC_B, EN, RANGE, CODE0, CODE1, CODE2, CODE3, VDD, VSS;
electrical MID, SW_A, SW_B;

branch (PC, MID) coil;
branch (PC, PC_B) gyrator;
branch (PC, PC_B) core;

// COIL
parameter real l_coil = 30e-9 from (0:inf);
parameter real r_coil = 11 from (0:inf);          // at tnom_coil
parameter real tc_coil = 0.0039;                  // per kelvin
parameter real tnom_coil = 27;                    // C

// PHASES
parameter real c_phase = 5.2e-12 from (0:inf);    // each phase to VSS, load and wiring included

// RANGE CAPACITORS AND SWITCH
parameter real c_range = 0.8e-12 from (0:inf);    // each plate
parameter real r_switch = 14 from (0:inf);
parameter real r_terminal = 200e3 from (0:inf);
parameter real g_switch_off = 1e-9 from (0:inf);

// CORE
parameter real g_core = -8e-3 from (-inf:0);      // differential, at the DC point
parameter real v_limit = 0.2 from (0:inf);
parameter real g_rail = 0.2 from (0:inf);
parameter real v_knee = 0.02 from (0:inf);
parameter real g_common = 10e-3 from (0:inf);
parameter real g_clamp = 10e-3 from (0:inf);
parameter real v_logic = 0.03 from (0:inf);

// DAC
parameter real i_base = 10e-6 from (0:inf);           // gyrator bias at code 0
parameter real i_step = 5e-6 from (0:inf);            // bias added by one LSB

// GYRATOR AT EACH MEASURED BIAS, IN RISING ORDER OF BIAS
parameter real bias_0 = 10e-6 from (0:inf);
parameter real bias_1 = 15e-6 from (0:inf);
parameter real bias_2 = 20e-6 from (0:inf);
parameter real bias_3 = 25e-6 from (0:inf);
parameter real bias_4 = 30e-6 from (0:inf);
parameter real bias_5 = 35e-6 from (0:inf);
parameter real bias_6 = 40e-6 from (0:inf);
parameter real bias_7 = 45e-6 from (0:inf);
parameter real bias_8 = 50e-6 from (0:inf);
parameter real bias_9 = 55e-6 from (0:inf);
parameter real bias_10 = 60e-6 from (0:inf);
parameter real bias_11 = 65e-6 from (0:inf);
parameter real bias_12 = 70e-6 from (0:inf);
parameter real bias_13 = 75e-6 from (0:inf);
parameter real bias_14 = 80e-6 from (0:inf);
parameter real bias_15 = 85e-6 from (0:inf);
parameter real la_0 = 300e-9 from (0:inf);
parameter real la_1 = 300e-9 from (0:inf);
parameter real la_2 = 300e-9 from (0:inf);
parameter real la_3 = 300e-9 from (0:inf);
parameter real la_4 = 300e-9 from (0:inf);
parameter real la_5 = 300e-9 from (0:inf);
parameter real la_6 = 300e-9 from (0:inf);
parameter real la_7 = 300e-9 from (0:inf);
parameter real la_8 = 300e-9 from (0:inf);
parameter real la_9 = 300e-9 from (0:inf);
parameter real la_10 = 300e-9 from (0:inf);
parameter real la_11 = 300e-9 from (0:inf);
parameter real la_12 = 300e-9 from (0:inf);
parameter real la_13 = 300e-9 from (0:inf);
parameter real la_14 = 300e-9 from (0:inf);
parameter real la_15 = 300e-9 from (0:inf);
parameter real ga_0 = 0;
parameter real ga_1 = 0;
parameter real ga_2 = 0;
parameter real ga_3 = 0;
parameter real ga_4 = 0;
parameter real ga_5 = 0;
parameter real ga_6 = 0;
parameter real ga_7 = 0;
parameter real ga_8 = 0;
parameter real ga_9 = 0;
parameter real ga_10 = 0;
parameter real ga_11 = 0;
parameter real ga_12 = 0;
parameter real ga_13 = 0;
parameter real ga_14 = 0;
parameter real ga_15 = 0;

real vdd, half, code, bias, inv_la, la, ga, en, en_a, en_b, range_on, r_now, vd, vcm;

analog function real level;
  input v, threshold, width;
  real v, threshold, width;
  level = 0.5*(1 + tanh((v - threshold)/width));
endfunction

analog function real line;
  input x, x0, x1, y0, y1;
  real x, x0, x1, y0, y1;
  line = y0 + (y1 - y0)*(x - x0)/(x1 - x0);
endfunction

analog function real knee;
  input x, width;
  real x, width;
  if (x > 0)
    knee = x + width*ln(1 + exp(-x/width));
  else
    knee = width*ln(1 + exp(x/width));
endfunction

analog begin
  vdd = V(VDD, VSS);
  half = vdd/2;

  // CONTROLS
  en = level(V(EN, VSS), half, v_logic);
  en_a = level(V(EN, VSS), 0.45*vdd, v_logic);
  en_b = level(V(EN, VSS), 0.55*vdd, v_logic);
  range_on = level(V(RANGE, VSS), half, v_logic);
  code = level(V(CODE0, VSS), half, v_logic) + 2*level(V(CODE1, VSS), half, v_logic)
       + 4*level(V(CODE2, VSS), half, v_logic) + 8*level(V(CODE3, VSS), half, v_logic);

  // COIL
  r_now = r_coil*(1 + tc_coil*($temperature - `P_CELSIUS0 - tnom_coil));
  V(coil) <+ ddt(l_coil*I(coil));
  I(MID, PC_B) <+ V(MID, PC_B)/r_now;

  // PHASE CAPACITANCE
  I(PC, VSS) <+ ddt(c_phase*V(PC, VSS));
  I(PC_B, VSS) <+ ddt(c_phase*V(PC_B, VSS));

  // RANGE
  I(PC, SW_A) <+ ddt(c_range*V(PC, SW_A));
  I(PC_B, SW_B) <+ ddt(c_range*V(PC_B, SW_B));
  I(SW_A, SW_B) <+ (range_on/r_switch + g_switch_off)*V(SW_A, SW_B);
  I(SW_A, VSS) <+ V(SW_A, VSS)/r_terminal;
  I(SW_B, VSS) <+ V(SW_B, VSS)/r_terminal;

  // GYRATOR
  // The DAC is taken as exactly binary. The inverse inductance and the loss are interpolated
  // linearly in bias between the measured points and extrapolated beyond the end ones.
  bias = i_base + i_step*code;
  if (bias < bias_1) begin
    inv_la = line(bias, bias_0, bias_1, 1/la_0, 1/la_1);
    ga = line(bias, bias_0, bias_1, ga_0, ga_1);
  end
  else if (bias < bias_2) begin
    inv_la = line(bias, bias_1, bias_2, 1/la_1, 1/la_2);
    ga = line(bias, bias_1, bias_2, ga_1, ga_2);
  end
  else if (bias < bias_3) begin
    inv_la = line(bias, bias_2, bias_3, 1/la_2, 1/la_3);
    ga = line(bias, bias_2, bias_3, ga_2, ga_3);
  end
  else if (bias < bias_4) begin
    inv_la = line(bias, bias_3, bias_4, 1/la_3, 1/la_4);
    ga = line(bias, bias_3, bias_4, ga_3, ga_4);
  end
  else if (bias < bias_5) begin
    inv_la = line(bias, bias_4, bias_5, 1/la_4, 1/la_5);
    ga = line(bias, bias_4, bias_5, ga_4, ga_5);
  end
  else if (bias < bias_6) begin
    inv_la = line(bias, bias_5, bias_6, 1/la_5, 1/la_6);
    ga = line(bias, bias_5, bias_6, ga_5, ga_6);
  end
  else if (bias < bias_7) begin
    inv_la = line(bias, bias_6, bias_7, 1/la_6, 1/la_7);
    ga = line(bias, bias_6, bias_7, ga_6, ga_7);
  end
  else if (bias < bias_8) begin
    inv_la = line(bias, bias_7, bias_8, 1/la_7, 1/la_8);
    ga = line(bias, bias_7, bias_8, ga_7, ga_8);
  end
  else if (bias < bias_9) begin
    inv_la = line(bias, bias_8, bias_9, 1/la_8, 1/la_9);
    ga = line(bias, bias_8, bias_9, ga_8, ga_9);
  end
  else if (bias < bias_10) begin
    inv_la = line(bias, bias_9, bias_10, 1/la_9, 1/la_10);
    ga = line(bias, bias_9, bias_10, ga_9, ga_10);
  end
  else if (bias < bias_11) begin
    inv_la = line(bias, bias_10, bias_11, 1/la_10, 1/la_11);
    ga = line(bias, bias_10, bias_11, ga_10, ga_11);
  end
  else if (bias < bias_12) begin
    inv_la = line(bias, bias_11, bias_12, 1/la_11, 1/la_12);
    ga = line(bias, bias_11, bias_12, ga_11, ga_12);
  end
  else if (bias < bias_13) begin
    inv_la = line(bias, bias_12, bias_13, 1/la_12, 1/la_13);
    ga = line(bias, bias_12, bias_13, ga_12, ga_13);
  end
  else if (bias < bias_14) begin
    inv_la = line(bias, bias_13, bias_14, 1/la_13, 1/la_14);
    ga = line(bias, bias_13, bias_14, ga_13, ga_14);
  end
  else begin
    inv_la = line(bias, bias_14, bias_15, 1/la_14, 1/la_15);
    ga = line(bias, bias_14, bias_15, ga_14, ga_15);
  end
  la = 1/inv_la;
  V(gyrator) <+ ddt(la*I(gyrator));
  I(PC, PC_B) <+ en*ga*V(PC, PC_B);

  // CORE
  vd = V(PC, PC_B);
  vcm = (V(PC, VSS) + V(PC_B, VSS))/2;
  I(core) <+ en*g_core*v_limit*tanh(vd/v_limit);
  I(PC, VSS) <+ g_rail*(knee(V(PC, VDD), v_knee) - knee(V(VSS, PC), v_knee));
  I(PC_B, VSS) <+ g_rail*(knee(V(PC_B, VDD), v_knee) - knee(V(VSS, PC_B), v_knee));
  I(PC, VSS) <+ en*g_common*(vcm - half)/2 + (1 - en_a)*g_clamp*V(PC, VSS);
  I(PC_B, VSS) <+ en*g_common*(vcm - half)/2 + (1 - en_b)*g_clamp*V(PC_B, VSS);
end
endmodule
