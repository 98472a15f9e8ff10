// Behavioural model of the LNA

`include "constants.vams"
`include "disciplines.vams"

// Differential mode only: each pin sees half the differential impedance to ground, and the
// inner nodes are unit-conductance nodes, so that their voltages read as the signal itself.
module lna(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical pin, envelope, high, band, rolled, noisy, source_p, source_n, mid_p, mid_n;
    electrical tail_p, tail_n, lead_p, lead_n;
    branch (source_p, mid_p) coil_p, shunt_p;
    branch (source_n, mid_n) coil_n, shunt_n;
    branch (lead_p) choke_p;
    branch (lead_n) choke_n;

    parameter real rin = 100 from (0:inf);        // differential input resistance (Ohm)
    parameter real cin = 0 from [0:inf);          // differential input capacitance (F)
    parameter real c_high = 0 from [0:inf);       // capacitance of the input's series RC branch (F)
    parameter real r_high = 1 from (0:inf);       // resistance of that branch, which adds conductance at high frequency (Ohm)
    parameter real l_low = 1e3 from (0:inf);      // inductance of the input's series RL branch (H)
    parameter real r_low = 1e12 from (0:inf);     // resistance of that branch, which adds conductance at low frequency (Ohm)
    parameter real tau_env = 100e-9 from (0:inf); // time constant with which the bias follows the signal's mean square (s)
    parameter real vin_env = 1e3 from (0:inf);    // rms pin voltage at which the input conductance has halved (V)
    parameter real vgain_env = 1e3 from (0:inf);  // rms pin voltage at which the gain has fallen half way to its floor (V)
    parameter real gain_floor = 0 from [0:1);     // fraction of the gain left at a very strong signal
    parameter real gain = 10 from (0:inf);        // mid-band gain, pins to an open output (V/V)
    parameter real f_low = 1e6 from (0:inf);      // lower band edge, one pole (Hz)
    parameter real f_high = 1e9 from (0:inf);     // upper band edge, one pole (Hz)
    parameter real f_high2 = 1e12 from (0:inf);   // second pole above the band (Hz)
    parameter real f_zero = 1e15 from (0:inf);    // zero above the band, where the low-gain response rises (Hz)
    parameter real g3 = 0 from (-inf:inf);        // third-order coefficient of the pin voltage (1/V^2)
    parameter real vn = 0 from [0:inf);           // input-referred white noise at the pins (V/sqrt(Hz))
    parameter real f_noise = 0 from [0:inf);      // corner below which the input noise rises (Hz)
    parameter real noise_slope = 2 from (0:inf);  // exponent of that rise, as 1/f^noise_slope
    parameter real vno = 0 from [0:inf);          // noise of the stages after the band edges (V/sqrt(Hz))
    parameter real rout = 100 from (0:inf);       // differential output resistance at low frequency (Ohm)
    parameter real lout = 0 from [0:inf);         // differential output inductance (H)
    parameter real rout_high = 1e9 from (0:inf);  // resistance across lout, added at high frequency (Ohm)

    real vin, vsat, compressed, conductance, scale;

    analog begin
        // Follow the pins' mean square as the bias does
        I(envelope) <+ V(envelope) - V(inp, inn) * V(inp, inn);
        I(envelope) <+ ddt(tau_env * V(envelope));
        conductance = 2 / rin / (1 + V(envelope) / (vin_env * vin_env));
        scale = gain_floor + (1 - gain_floor) / (1 + V(envelope) / (vgain_env * vgain_env));

        // Input impedance, each pin to ground
        I(inp) <+ V(inp) * conductance + ddt(2 * cin * V(inp));
        I(inn) <+ V(inn) * conductance + ddt(2 * cin * V(inn));
        I(inp, tail_p) <+ ddt(2 * c_high * V(inp, tail_p));
        I(inn, tail_n) <+ ddt(2 * c_high * V(inn, tail_n));
        I(tail_p) <+ V(tail_p) * 2 / r_high;
        I(tail_n) <+ V(tail_n) * 2 / r_high;
        I(inp, lead_p) <+ V(inp, lead_p) * 2 / r_low;
        I(inn, lead_n) <+ V(inn, lead_n) * 2 / r_low;
        V(choke_p) <+ ddt(I(choke_p) * l_low / 2);
        V(choke_n) <+ ddt(I(choke_n) * l_low / 2);

        // Add the input-referred noise
        I(pin) <+ V(pin) - V(inp, inn);
        I(pin) <+ white_noise(vn * vn, "input");
        I(pin) <+ flicker_noise(vn * vn * pow(f_noise, noise_slope), noise_slope, "input_low");

        // Compress as tanh, whose cubic term is g3, or expand as the bare cubic
        vin = V(pin);
        if (g3 < 0) begin
            vsat = sqrt(-1 / (3 * g3));
            compressed = vsat * tanh(vin / vsat);
        end else begin
            compressed = vin + g3 * vin * vin * vin;
        end

        // Take the lower band edge out as a high-pass
        I(high) <+ V(high) - compressed;
        I(high) <+ ddt(V(high)) / (`M_TWO_PI * f_low);

        // Apply the gain as the envelope leaves it, the zero, the upper band edge and the pole above it
        I(band) <+ V(band) - gain * scale * (compressed - V(high) + ddt(compressed - V(high)) / (`M_TWO_PI * f_zero));
        I(band) <+ ddt(V(band)) / (`M_TWO_PI * f_high);
        I(rolled) <+ V(rolled) - V(band);
        I(rolled) <+ ddt(V(rolled)) / (`M_TWO_PI * f_high2);

        // Add the output stages' noise
        I(noisy) <+ V(noisy) - V(rolled);
        I(noisy) <+ white_noise(vno * vno, "output");

        // Drive each output through half the output impedance, rout in series with lout || rout_high
        V(source_p) <+ V(noisy) / 2;
        V(source_n) <+ -V(noisy) / 2;
        V(coil_p) <+ ddt(I(coil_p) * lout / 2);
        V(coil_n) <+ ddt(I(coil_n) * lout / 2);
        I(shunt_p) <+ V(shunt_p) * 2 / rout_high;
        I(shunt_n) <+ V(shunt_n) * 2 / rout_high;
        I(mid_p, outp) <+ V(mid_p, outp) * 2 / rout;
        I(mid_n, outn) <+ V(mid_n, outn) * 2 / rout;
    end
endmodule
