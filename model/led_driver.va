// Red-LED uplink driver, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module led_driver_model(dp, dn, out, anode, cathode, light);
    inout dp, dn, out, anode, cathode, light;
    electrical dp, dn, out, anode, cathode, light;
    electrical received, path1, path2, path3, path4, line, fall_line, drive, junction;

    // receiver and data path
    parameter real rx_width = 0.05 from (0:inf);
    parameter real path_tau = 150e-12 from (0:inf);
    parameter real path_threshold = 0.5 from (0:1);
    parameter real slice_width = 0.02 from (0:inf);

    // pre-emphasis window
    parameter real speed = 1 from [0:1];
    parameter real window = 1.6e-9 from (0:inf);
    parameter real window_reset = 50e-12 from (0:inf);

    // falling window, which steers the zero level off OUT
    parameter integer fall = 0 from [0:1];
    parameter real fall_window = 1.6e-9 from (0:inf);

    // output currents and edges
    parameter real i_zero = 1e-3 from [0:inf);
    parameter real i_main = 7.2e-3 from [0:inf);
    parameter real i_pe = 6.5e-3 from [0:inf);
    parameter real rise_20_80 = 100e-12 from (0:inf);
    parameter real fall_80_20 = 140e-12 from (0:inf);
    parameter real c_out = 0 from [0:inf);

    // LED
    parameter real led_is = 1.4e-18 from (0:inf);
    parameter real led_n = 2 from (0:inf);
    parameter real led_eg = 1.9 from (0:inf);
    parameter real led_xti = 3;
    parameter real led_tnom = 27;
    parameter real r_series = 3 from (0:inf);
    parameter real c_junction = 10e-12 from [0:inf);
    parameter real r_light = 100 from (0:inf);
    parameter real c_light = 22.7e-12 from (0:inf);

    // one picofarad and one kilohm scale the internal nodes
    localparam real c_unit = 1e-12;
    localparam real r_unit = 1e3;

    real data, fade, opened, target, tau_line, tau_out, tau_rise, tau_fall;
    real fall_fade, fall_opened, tau_fall_line;
    real ratio, vt, is_t, i_diode;

    analog begin
        // receiver slice, 0 to 1
        V(received) <+ 0.5 * (1 + tanh(V(dp, dn) / rx_width));

        // data path delay as four equal lags
        I(path1) <+ c_unit * ddt(V(path1)) + c_unit * (V(path1) - V(received)) / path_tau;
        I(path2) <+ c_unit * ddt(V(path2)) + c_unit * (V(path2) - V(path1)) / path_tau;
        I(path3) <+ c_unit * ddt(V(path3)) + c_unit * (V(path3) - V(path2)) / path_tau;
        I(path4) <+ c_unit * ddt(V(path4)) + c_unit * (V(path4) - V(path3)) / path_tau;
        data = 0.5 * (1 + tanh((V(path4) - path_threshold) / slice_width));

        // window as a high-pass of the data, reset quickly when the data fall
        tau_line = window_reset + (window - window_reset) * 0.5 * (1 + tanh((data - V(line)) / slice_width));
        I(line) <+ c_unit * ddt(V(line)) + c_unit * (V(line) - data) / tau_line;
        fade = data - V(line);
        opened = speed * 0.5 * (1 + tanh((fade - exp(-1)) / slice_width));

        // falling window as the same high-pass of the inverted data
        // With fall at 0 the line sits at 0 V and stores no charge, so FALL low leaves the equations
        // and the time steps of every other node as they are.
        tau_fall_line = window_reset + (fall_window - window_reset) * 0.5 * (1 + tanh((1 - data - V(fall_line)) / slice_width));
        I(fall_line) <+ fall * c_unit * ddt(V(fall_line)) + c_unit * (V(fall_line) - fall * (1 - data)) / tau_fall_line;
        fall_fade = 1 - data - V(fall_line);
        fall_opened = fall * speed * 0.5 * (1 + tanh((fall_fade - exp(-1)) / slice_width));

        // output current with first-order edges, held on drive as one volt a milliamp
        target = r_unit * (i_zero * (1 - fall_opened) + i_main * data + i_pe * opened);
        tau_rise = rise_20_80 / ln(4);
        tau_fall = fall_80_20 / ln(4);
        tau_out = tau_fall + (tau_rise - tau_fall) * 0.5 * (1 + tanh((target - V(drive)) / (r_unit * 1e-5)));
        I(drive) <+ c_unit * ddt(V(drive)) + c_unit * (V(drive) - target) / tau_out;
        I(out) <+ V(drive) / r_unit + c_out * ddt(V(out));

        // LED junction and series resistance
        ratio = ($temperature) / (led_tnom + `P_CELSIUS0);
        vt = $vt;
        is_t = led_is * exp((ratio - 1) * led_eg / (led_n * vt)) * pow(ratio, led_xti / led_n);
        i_diode = is_t * (limexp(V(junction, cathode) / (led_n * vt)) - 1);
        I(anode, junction) <+ V(anode, junction) / r_series;
        I(junction, cathode) <+ i_diode + c_junction * ddt(V(junction, cathode));

        // light node, charged by the diode current alone
        I(light) <+ -i_diode + V(light) / r_light + c_light * ddt(V(light));
    end
endmodule
