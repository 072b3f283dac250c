// -----------------------------------------------------------------------------
// maplead.va : Maplead front end, behavioural model
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module maplead(inp, inn, outp, outn);
  inout inp, inn, outp, outn;
  electrical inp, inn, outp, outn;

  // internal states, one implicit equation each
  electrical source, highpass_state, lowpass_state;

  // gain and band
  parameter real a0         = 100.0    from (0:inf);   // midband gain, V/V
  parameter real f_low      = 0.5      from (0:inf);   // high-pass pole, Hz
  parameter real f_high     = 6.0e3    from (0:inf);   // low-pass pole, Hz

  // distortion, on the output-referred signal
  parameter real a3         = 0.0;                     // cubic term, 1/V^2
  parameter real clip       = 1.0      from (0:inf);   // saturation level, V differential
  parameter real knee       = 1.0      from [1:inf);   // sharpness of the saturation

  // input-referred noise
  parameter real white      = 0.0      from [0:inf);   // V^2/Hz
  parameter real flicker    = 0.0      from [0:inf);   // V^2 at 1 Hz
  parameter real g_pseudo   = 1.0e-12  from (0:inf);   // one pseudo-resistor's conductance, S

  // output and input
  parameter real vocm       = 0.7;                     // output common mode, V
  parameter real c_input    = 50.0e-12 from [0:inf);   // input capacitance, F

  real vin, highpass, linear, bent, u;

  analog begin
    // input capacitors to the virtual ground
    I(inp) <+ c_input * ddt(V(inp));
    I(inn) <+ c_input * ddt(V(inn));

    // input-referred noise as a voltage on a 1 Ohm node
    I(source) <+ V(source);
    I(source) <+ white_noise(white, "white");
    I(source) <+ flicker_noise(flicker, 1.0, "flicker");

    // Thermal noise 4kTG of both pseudo-resistors, referred to the input
    // through Cin, falls as 1/f^2 at every frequency, across the high-pass
    // pole too. It is written as a 1/f^2 source because ngspice's .noise
    // does not filter an OSDI device's own noise through its ddt() states.
    I(source) <+ flicker_noise(8 * `P_K * $temperature * g_pseudo
                               / pow(2 * `M_PI * c_input, 2), 2.0, "pseudo");
    vin = V(inp) - V(inn) + V(source);

    // high-pass pole from the pseudo-resistor and Cf
    I(highpass_state) <+ V(highpass_state) - vin
                         + ddt(V(highpass_state)) / (2 * `M_PI * f_low);
    highpass = vin - V(highpass_state);

    // cubic term, then saturation of generalised tanh form
    linear = a0 * highpass;
    bent   = linear + a3 * linear * linear * linear;
    u      = abs(bent) / clip;
    if (u > 1.0e-3)
      bent = (bent >= 0 ? 1 : -1) * clip * pow(tanh(pow(u, knee)), 1.0 / knee);

    // low-pass pole of the loop
    I(lowpass_state) <+ V(lowpass_state) - bent
                        + ddt(V(lowpass_state)) / (2 * `M_PI * f_high);

    V(outp) <+ vocm + V(lowpass_state) / 2;
    V(outn) <+ vocm - V(lowpass_state) / 2;
  end
endmodule
