`timescale 1ns/1ps

// model/bench.tcl writes a fitted corner as a list of parameter overrides (gelref_fit.svh).
// Icarus takes the include only on a line of its own inside the instance's parameter list:
//     gelref_model #(
//     `include "gelref_fit.svh"
//     ) reference (...);
// The defaults are the model bench's fit at the typical corner.
module gelref_model #(
    // core, cubics in (temp - temp_center)
    parameter real temp_center = 27.0,
    parameter real vd2_0 = 0.5916,
    parameter real vd2_1 = -0.001586,
    parameter real vd2_2 = -5.937e-07,
    parameter real vd2_3 = 7.34e-10,
    parameter real dvd_0 = 0.05506,
    parameter real dvd_1 = 0.0001906,
    parameter real dvd_2 = 1.878e-08,
    parameter real dvd_3 = 5.964e-10,
    parameter real gain_0 = 7.656,
    parameter real gain_1 = 0.002759,
    parameter real gain_2 = -1.112e-05,
    parameter real gain_3 = 2.718e-08,

    // buffer offset vref - vfilt in fast mode, and its change in low power
    parameter real offset_0 = 0.0001128,
    parameter real offset_1 = 1.839e-07,
    parameter real offset_2 = 7.84e-10,
    parameter real offset_3 = 2.412e-12,
    parameter real lp_offset = -2.859e-05,

    // filter and start-up
    parameter real filter_tau = 2819,
    parameter real bypass_tau = 200.0,
    parameter real vdd_run = 2.485,
    parameter real good_delay = 1.451e+04,

    // buffer, slew rates in V/ns and time constants in ns with c_dec alone
    parameter real slew_fast = 0.005764,
    parameter real tau_fast = 7.793,
    parameter real slew_lp = 0.0005879,
    parameter real tau_lp = 91.12,
    parameter real c_dec = 10.0e-12,
    parameter real c_kick = 1.0e-12,

    // mode change: steps of vref and of vfilt when fast rises or falls
    parameter real rise_step = -0.01542,
    parameter real fall_step = -0.01674,
    parameter real filter_rise_step = -0.0001894,
    parameter real filter_fall_step = 0.0002715,

    parameter real time_step = 0.5
) (
    input  real  vdd,    // supply, V
    input  real  temp,   // junction temperature, C
    input  logic fast,   // 1 selects the fast buffer bias
    input  logic kick,   // 1 while the DAC's 1 pF capacitor (held at 0 V before) is connected to vref
    output real  vref,
    output logic good
);

    real vbg = 0.0;
    real vfilt = 0.0;
    real vref_state = 0.0;
    logic running = 1'b0;
    logic good_state = 1'b0;
    realtime run_since = 0.0;

    assign vref = vref_state;
    assign good = good_state;

    function automatic real cubic(input real c0, input real c1, input real c2, input real c3, input real t);
        real x;
        x = t - temp_center;
        return c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    function automatic real core_vbg(input real t);
        return cubic(vd2_0, vd2_1, vd2_2, vd2_3, t)
            + cubic(gain_0, gain_1, gain_2, gain_3, t) * cubic(dvd_0, dvd_1, dvd_2, dvd_3, t);
    endfunction

    // one step of a slew-limited single pole, exact for the linear part
    function automatic real follow(input real value, input real target, input real slew,
                                   input real tau, input real step);
        real delta, linear;
        delta = target - value;
        linear = delta * (1.0 - $exp(-step / tau));
        if (linear > slew * step)
            linear = slew * step;
        else if (linear < -slew * step)
            linear = -slew * step;
        return value + linear;
    endfunction

    // supply
    always @(vdd) begin
        if (vdd < vdd_run) begin
            running = 1'b0;
            good_state = 1'b0;
        end else if (!running) begin
            running = 1'b1;
            run_since = $realtime;
        end
    end

    // the DAC capacitor shares its charge at once
    always @(posedge kick)
        vref_state = vref_state * c_dec / (c_dec + c_kick);

    // mode change
    always @(fast)
        if ($realtime > 0.0 && running && !$isunknown(fast)) begin
            vref_state = vref_state + (fast ? rise_step : fall_step);
            vfilt = vfilt + (fast ? filter_rise_step : filter_fall_step);
        end

    initial forever begin
        real load, slew, tau, target;
        #(time_step);

        if (running && !good_state && $realtime - run_since >= good_delay)
            good_state = 1'b1;

        vbg = running ? core_vbg(temp) : 0.0;
        vfilt = vfilt + (vbg - vfilt) * (1.0 - $exp(-time_step / (good_state ? filter_tau : bypass_tau)));

        load = kick ? (c_dec + c_kick) / c_dec : 1.0;
        slew = (fast ? slew_fast : slew_lp) / load;
        tau = (fast ? tau_fast : tau_lp) * load;
        target = vfilt + cubic(offset_0, offset_1, offset_2, offset_3, temp) + (fast ? 0.0 : lp_offset);
        if (running)
            vref_state = follow(vref_state, target, slew, tau, time_step);
        else
            vref_state = vref_state * $exp(-time_step / tau_lp);
    end

endmodule
