`include "constants.vams"
`include "disciplines.vams"

module vco4488(VDD, VSS, VTUNE, CAP2, CAP1, CAP0, TAIL3, TAIL2, TAIL1, TAIL0, LOP, LON);
    inout VDD, VSS, VTUNE, CAP2, CAP1, CAP0, TAIL3, TAIL2, TAIL1, TAIL0, LOP, LON;
    electrical VDD, VSS, VTUNE, CAP2, CAP1, CAP0, TAIL3, TAIL2, TAIL1, TAIL0, LOP, LON;

    // varactor well, each section's gates with both sides in parallel, the bank's off drains, and
    // the swing's change as the nodes outside the varactors hold it
    electrical well, gatelow, gatemid, gateup, drain, swing;

    // excess phase in rad, and monitors of the frequency in GHz and the lo amplitude in V
    electrical phase, frequency, envelope;

    // tank, capacitances differential
    parameter real inductance = 1.0e-9 from (0:inf);
    parameter real cfixed = 1.0e-12 from [0:inf);
    parameter real cbit0 = 0.05e-12 from [0:inf);
    parameter real cbit1 = 0.10e-12 from [0:inf);
    parameter real cbit2 = 0.20e-12 from [0:inf);
    parameter real clarge = 0.0;
    parameter real csupply = 0.0;
    parameter real vnominal = 1.2 from (0:inf);

    // varactor sections, one side each: coupler, gate load, gate bias and the varactor's C-V
    parameter real cclow = 4e-12 from (0:inf);
    parameter real ccmid = 1e-12 from (0:inf);
    parameter real ccup = 4e-12 from (0:inf);
    parameter real cplow = 0.05e-12 from [0:inf);
    parameter real cpmid = 0.01e-12 from [0:inf);
    parameter real cpup = 0.05e-12 from [0:inf);
    parameter real rglow = 3.4e3 from (0:inf);
    parameter real rgmid = 14e3 from (0:inf);
    parameter real rgup = 3.2e3 from (0:inf);
    parameter real reflow = 0.0;
    parameter real refmid = 0.25;
    parameter real refup = 0.55;
    parameter real cminlow = 0.1e-12 from [0:inf);
    parameter real cminmid = 0.02e-12 from [0:inf);
    parameter real cminup = 0.1e-12 from [0:inf);
    parameter real swinglow = 0.3e-12 from [0:inf);
    parameter real swingmid = 0.05e-12 from [0:inf);
    parameter real swingup = 0.3e-12 from [0:inf);
    parameter real threshold = 0.4;
    parameter real width = 0.1 from (0:inf);
    parameter real couplinglow = 0.9 from [0:1];
    parameter real couplingmid = 0.9 from [0:1];
    parameter real couplingup = 0.9 from [0:1];

    // well feed from VTUNE and return to VDD
    parameter real rwell = 1.6e3 from (0:inf);
    parameter real cwell = 8.4e-12 from (0:inf);

    // bank off drains: capacitance per volt with all seven units off, and their corner
    parameter real cdrain = 0.0;
    parameter real gaindrain = 1.0;
    parameter real taudrain = 14e-9 from (0:inf);

    // tail current, tank swing and lo amplitude
    parameter real itailbase = 2.4e-3 from [0:inf);
    parameter real itail0 = 0.15e-3;
    parameter real itail1 = 0.30e-3;
    parameter real itail2 = 0.60e-3;
    parameter real itail3 = 1.20e-3;
    parameter real isupply = 0.0;
    parameter real ifit = 3.6e-3 from (0:inf);
    parameter real tankfit = 0.4 from [0:inf);
    parameter real exponent = 1.0;
    parameter real asupply = 0.0;
    parameter real gtank = 5e-3 from (0:inf);
    parameter real gbit0 = 0.0;
    parameter real gbit1 = 0.0;
    parameter real gbit2 = 0.0;
    parameter real cswing = 0.0;
    parameter real tauswing = 14e-9 from (0:inf);
    parameter real lofit = 0.4 from [0:inf);
    parameter real loexponent = 1.0;
    parameter real losupply = 0.0;
    parameter real common = 0.6;

    parameter real fcarrier = 4.488e9 from (0:inf);
    parameter real sharpness = 0.02 from (0:inf);

    real supply, half, cap0, cap1, cap2, tail0, tail1, tail2, tail3;
    real offunits, cbank, itail, scale, tank, amplitude;
    real peaklow, peakmid, peakup, clow, cmid, cup, cvaractor, ctotal, f, theta;

    analog function real level;
        input v, half, sharpness;
        real v, half, sharpness;
        level = 0.5 * (1 + tanh((v - half) / sharpness));
    endfunction

    // a C-V step under a swing of the given peak, weighted over the cycle as the fundamental
    // current weighs it (Gauss-Chebyshev, 16 points), so the tank sees its large-signal value
    analog function real swept;
        input v, threshold, width, peak;
        real v, threshold, width, peak;
        integer point;
        real angle, sum;
        begin
            sum = 0;
            for (point = 1; point <= 16; point = point + 1) begin
                angle = point * `M_PI / 17;
                sum = sum + sin(angle) * sin(angle) * 0.5 * (1 + tanh((v + peak * cos(angle) - threshold) / width));
            end
            swept = sum * 2 / 17;
        end
    endfunction

    // the same step's charge averaged over the cycle in time (Gauss-Chebyshev, 16 points), which
    // the gate and the well hold on their own time constants, so the swing moves their bias
    analog function real held;
        input v, threshold, width, peak;
        real v, threshold, width, peak;
        integer point;
        real x, sum;
        begin
            sum = 0;
            for (point = 1; point <= 16; point = point + 1) begin
                x = (v + peak * cos((point - 0.5) * `M_PI / 16) - threshold) / width;
                sum = sum + 0.5 * width * (x + abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2));
            end
            held = sum / 16;
        end
    endfunction

    analog function real series;
        input first, second;
        real first, second;
        series = first * second / (first + second);
    endfunction

    analog begin
        supply = V(VDD, VSS);
        half = 0.5 * supply;

        // codes
        cap0 = level(V(CAP0, VSS), half, sharpness);
        cap1 = level(V(CAP1, VSS), half, sharpness);
        cap2 = level(V(CAP2, VSS), half, sharpness);
        tail0 = level(V(TAIL0, VSS), half, sharpness);
        tail1 = level(V(TAIL1, VSS), half, sharpness);
        tail2 = level(V(TAIL2, VSS), half, sharpness);
        tail3 = level(V(TAIL3, VSS), half, sharpness);

        // tail current, tank swing and lo amplitude, with the supply
        itail = itailbase + itail0 * tail0 + itail1 * tail1 + itail2 * tail2 + itail3 * tail3;
        itail = itail * (1 + isupply * (supply - vnominal));
        scale = itail / ifit;
        tank = tankfit * pow(scale, exponent) * (1 + asupply * (supply - vnominal))
            * gtank / (gtank + gbit0 * cap0 + gbit1 * cap1 + gbit2 * cap2);
        amplitude = lofit * pow(scale, loexponent) * (1 + losupply * (supply - vnominal));

        // each section's varactor carries its share of half the tank's differential swing
        peaklow = 0.5 * couplinglow * tank;
        peakmid = 0.5 * couplingmid * tank;
        peakup = 0.5 * couplingup * tank;

        // gates: bias resistor to the reference, coupler to the tank, whose common mode is VDD, load to ground
        I(gatelow, VSS) <+ 2 * (V(gatelow, VSS) - reflow) / rglow;
        I(gatelow, VDD) <+ ddt(2 * cclow * V(gatelow, VDD));
        I(gatelow, VSS) <+ ddt(2 * cplow * V(gatelow, VSS));
        I(gatemid, VSS) <+ 2 * (V(gatemid, VSS) - refmid) / rgmid;
        I(gatemid, VDD) <+ ddt(2 * ccmid * V(gatemid, VDD));
        I(gatemid, VSS) <+ ddt(2 * cpmid * V(gatemid, VSS));
        I(gateup, VSS) <+ 2 * (V(gateup, VSS) - refup) / rgup;
        I(gateup, VDD) <+ ddt(2 * ccup * V(gateup, VDD));
        I(gateup, VSS) <+ ddt(2 * cpup * V(gateup, VSS));

        // varactors between the well and each section's gates
        I(well, gatelow) <+ ddt(2 * (cminlow * V(well, gatelow) + swinglow * held(V(well, gatelow), threshold, width, peaklow)));
        I(well, gatemid) <+ ddt(2 * (cminmid * V(well, gatemid) + swingmid * held(V(well, gatemid), threshold, width, peakmid)));
        I(well, gateup) <+ ddt(2 * (cminup * V(well, gateup) + swingup * held(V(well, gateup), threshold, width, peakup)));

        // well, fed from VTUNE and returned to VDD
        I(VTUNE, well) <+ V(VTUNE, well) / rwell;
        I(well, VDD) <+ ddt(cwell * V(well, VDD));

        // ripple on the bank's off drains, and the change of swing while held elsewhere
        I(drain) <+ V(drain) + ddt(taudrain * (V(drain) - gaindrain * supply));
        I(swing) <+ V(swing) + ddt(tauswing * (V(swing) - pow(scale, exponent) * (1 + asupply * (supply - vnominal)) + 1));

        // tank
        cbank = cbit0 * cap0 + cbit1 * cap1 + cbit2 * cap2;
        offunits = (1 - cap0) + 2 * (1 - cap1) + 4 * (1 - cap2);
        clow = series(cclow, cplow + cminlow + swinglow * swept(V(well, gatelow), threshold, width, peaklow));
        cmid = series(ccmid, cpmid + cminmid + swingmid * swept(V(well, gatemid), threshold, width, peakmid));
        cup = series(ccup, cpup + cminup + swingup * swept(V(well, gateup), threshold, width, peakup));
        cvaractor = 0.5 * (clow + cmid + cup);
        ctotal = cfixed + cbank + cvaractor + clarge + csupply * (supply - vnominal) + cdrain * offunits / 7 * V(drain)
            + cswing * V(swing);
        f = 1 / (2 * `M_PI * sqrt(inductance * ctotal));

        // excess phase; ngspice reports no analysis to OSDI models, so the operating
        // point is recognised by time zero and holds the phase at zero
        I(phase) <+ ddt(V(phase));
        if ($abstime == 0)
            I(phase) <+ V(phase);
        else
            I(phase) <+ -2 * `M_PI * (f - fcarrier);

        // differential lo
        theta = 2 * `M_PI * fcarrier * $abstime + V(phase);
        V(LOP, VSS) <+ common + 0.5 * amplitude * cos(theta);
        V(LON, VSS) <+ common - 0.5 * amplitude * cos(theta);

        V(frequency) <+ f * 1e-9;
        V(envelope) <+ amplitude;
    end
endmodule
