`include "constants.vams"
`include "disciplines.vams"

module boclin_opamp(inp, inn, outp, outn, vcm, cmc_out, cmc_in, ib, vdd, vss);
  inout inp, inn, outp, outn, vcm, cmc_out, cmc_in, ib, vdd, vss;
  electrical inp, inn, outp, outn, vcm, cmc_out, cmc_in, ib, vdd, vss;
  electrical first, control;

  // open-circuit gain, poles and zero, fitted in place in the heaviest-loaded integrator
  parameter real gain = 900 from (0:inf);
  parameter real pole1 = 1e6 from (0:inf);
  parameter real pole2 = 160e6 from (0:inf);
  parameter real zero = 100e6 exclude 0;
  parameter real rout = 800 from (0:inf);

  // input capacitance to ground and the pairs' gate-drain capacitance to the opposite output
  parameter real cin = 1.7e-12 from [0:inf);
  parameter real cgd = 20e-15;

  // differential swing limit, and the cubic term under it, in 1/V^2
  parameter real swing = 1.2 from (0:inf);
  parameter real cubic = 0;

  // cmfb loop unity-gain frequency and dc gain, as opamp_block gives them at tt
  parameter real cm_unity = 130e6 from (0:inf);
  parameter real cm_gain = 7 from (0:inf);

  // supply current and the bias pin's diode, taken as 50 uA at 0.7 V
  parameter real idd = 2.5e-3 from [0:inf);
  parameter real rbias = 14e3 from (0:inf);

  real vid, feedforward, stage, limited, cout, vcmout;

  analog begin
    vid = V(inp, inn);

    // the feedforward pair's share of the gain places the zero
    feedforward = gain * pole1 / zero;

    // first stage, one rc node
    I(first, vss) <+ V(first, vss) - (gain - feedforward) * vid;
    I(first, vss) <+ ddt(V(first, vss)) / (2 * `M_PI * pole1);

    // the first stage and the feedforward pair summed, then the swing limit and cubic term
    stage = V(first, vss) + feedforward * vid;
    limited = swing * tanh((stage + cubic * stage * stage * stage) / swing);

    // cmfb, integrates the output common mode against vcm
    vcmout = (V(outp, vss) + V(outn, vss)) / 2;
    I(control, vcm) <+ V(control, vcm) - cm_gain * (V(vcm, vss) - vcmout);
    I(control, vcm) <+ ddt(V(control, vcm)) * cm_gain / (2 * `M_PI * cm_unity);
    V(cmc_out, vss) <+ V(control, vss);

    // outputs about the common mode that cmc_in sets, the second pole at rout with cout
    cout = 1 / (2 * `M_PI * pole2 * rout);
    I(outp, vss) <+ (V(outp, vss) - V(cmc_in, vss) - limited / 2) / rout + cout * ddt(V(outp, vss));
    I(outn, vss) <+ (V(outn, vss) - V(cmc_in, vss) + limited / 2) / rout + cout * ddt(V(outn, vss));
    I(inp, outn) <+ cgd * ddt(V(inp, outn));
    I(inn, outp) <+ cgd * ddt(V(inn, outp));

    // inputs, bias pin and supply
    I(inp, vss) <+ cin * ddt(V(inp, vss));
    I(inn, vss) <+ cin * ddt(V(inn, vss));
    I(vdd, ib) <+ V(vdd, ib) / rbias;
    I(vdd, vss) <+ idd;
  end
endmodule
