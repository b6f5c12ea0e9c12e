`timescale 1ns/1ps

// model/fit.tcl writes a fitted corner as a list of parameter overrides (gelref_fit.svh).
// Icarus takes the include only on a line of its own inside the instance's parameter list:
//     gelref_model #(
//     `include "gelref_fit.svh"
//     ) reference (...);
// The defaults give the typical corner.
module gelref_model #(
    // core, polynomials in (temp - temp_center)
    parameter real temp_center = 27.0,
    parameter real vd2_0 = 0.5916,
    parameter real vd2_1 = -1.70e-3,
    parameter real vd2_2 = -3.0e-7,
    parameter real dvd_0 = 55.09e-3,
    parameter real dvd_1 = 0.196e-3,
    parameter real dvd_2 = 0.0,
    parameter real gain_0 = 7.65,
    parameter real gain_1 = 3.6e-3,
    parameter real gain_2 = 0.0,
    parameter real offset = 0.0,

    // filter and start-up
    parameter real filter_tau = 1500.0,
    parameter real bypass_tau = 200.0,
    parameter real vdd_run = 2.8,
    parameter real good_delay = 20000.0,

    // buffer, slew rates in V/ns and time constants in ns with c_dec alone
    parameter real slew_fast = 15.0e-3,
    parameter real tau_fast = 12.0,
    parameter real slew_lp = 1.5e-3,
    parameter real tau_lp = 110.0,
    parameter real c_dec = 10.0e-12,
    parameter real c_kick = 1.0e-12,

    // mode change, a step at vref that decays
    parameter real mode_rise_step = 1.0e-3,
    parameter real mode_fall_step = -1.0e-3,
    parameter real mode_tau = 200.0,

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
    real disturbance = 0.0;
    real vref_state = 0.0;
    logic running = 1'b0;
    logic good_state = 1'b0;
    realtime run_since = 0.0;

    assign vref = vref_state;
    assign good = good_state;

    function automatic real core_vbg(input real t);
        real x, vd2, dvd, gain;
        x = t - temp_center;
        vd2 = vd2_0 + vd2_1 * x + vd2_2 * x * x;
        dvd = dvd_0 + dvd_1 * x + dvd_2 * x * x;
        gain = gain_0 + gain_1 * x + gain_2 * x * x;
        return vd2 + gain * dvd;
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

    always @(fast)
        if ($realtime > 0.0)
            disturbance = disturbance + (fast ? mode_rise_step : mode_fall_step);

    initial forever begin
        real load, slew, tau;
        #(time_step);

        if (running && !good_state && $realtime - run_since >= good_delay)
            good_state = 1'b1;

        vbg = running ? core_vbg(temp) : 0.0;
        vfilt = vfilt + (vbg - vfilt) * (1.0 - $exp(-time_step / (good_state ? filter_tau : bypass_tau)));
        disturbance = disturbance * $exp(-time_step / mode_tau);

        load = kick ? (c_dec + c_kick) / c_dec : 1.0;
        slew = (fast ? slew_fast : slew_lp) / load;
        tau = (fast ? tau_fast : tau_lp) * load;
        if (running)
            vref_state = follow(vref_state, vfilt + offset + disturbance, slew, tau, time_step);
        else
            vref_state = vref_state * $exp(-time_step / tau_lp);
    end

endmodule
