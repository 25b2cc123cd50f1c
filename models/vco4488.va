`include "constants.vams"
`include "disciplines.vams"

module vco4488(VDD, VSS, VTUNE, CAP2, CAP1, CAP0, TAIL3, TAIL2, TAIL1, TAIL0, LOP, LON);
    inout VDD, VSS, VTUNE, CAP2, CAP1, CAP0, TAIL3, TAIL2, TAIL1, TAIL0, LOP, LON;
    electrical VDD, VSS, VTUNE, CAP2, CAP1, CAP0, TAIL3, TAIL2, TAIL1, TAIL0, LOP, LON;

    // supply paths, each a ripple in volts, and the varactor well
    electrical well, gatelow, gatemid, gateup, drain;

    // excess phase in rad, and monitors of the frequency in GHz and the lo amplitude in V
    electrical phase, frequency, envelope;

    // tank, capacitances differential
    parameter real inductance = 1.0e-9 from (0:inf);
    parameter real cfixed = 1.0e-12 from [0:inf);
    parameter real cbit0 = 0.05e-12 from [0:inf);
    parameter real cbit1 = 0.10e-12 from [0:inf);
    parameter real cbit2 = 0.20e-12 from [0:inf);
    parameter real clarge = 0.0;
    parameter real ccurrent = 0.0;
    parameter real csupply = 0.0;
    parameter real vnominal = 1.2 from (0:inf);

    // varactor sections: swing, gate reference, threshold and width of the C-V step
    parameter real swinglow = 0.1e-12 from [0:inf);
    parameter real swingmid = 0.02e-12 from [0:inf);
    parameter real swingup = 0.1e-12 from [0:inf);
    parameter real reflow = 0.0;
    parameter real refmid = 0.25;
    parameter real refup = 0.55;
    parameter real threshold = 0.4;
    parameter real width = 0.1 from (0:inf);
    parameter real couplinglow = 0.9 from [0:1];
    parameter real couplingmid = 0.9 from [0:1];
    parameter real couplingup = 0.9 from [0:1];

    // ripple transfer from VDD to each gate, and the well's feed and return
    parameter real gainlow = 1.0;
    parameter real gainmid = 1.0;
    parameter real gainup = 1.0;
    parameter real taulow = 14e-9 from (0:inf);
    parameter real taumid = 14e-9 from (0:inf);
    parameter real tauup = 14e-9 from (0:inf);
    parameter real rwell = 1.6e3 from (0:inf);
    parameter real cwell = 8.4e-12 from (0:inf);
    parameter real gainwell = 1.0;
    parameter real rsource = 100.0 from [0:inf);

    // bank off drains: capacitance per volt with all seven units off, and their corner
    parameter real cdrain = 0.0;
    parameter real gaindrain = 1.0;
    parameter real taudrain = 14e-9 from (0:inf);

    // tail current and amplitude
    parameter real itailbase = 2.4e-3 from [0:inf);
    parameter real itail0 = 0.15e-3;
    parameter real itail1 = 0.30e-3;
    parameter real itail2 = 0.60e-3;
    parameter real itail3 = 1.20e-3;
    parameter real isupply = 0.0;
    parameter real ifit = 3.6e-3 from (0:inf);
    parameter real lofit = 0.4 from [0:inf);
    parameter real tankfit = 0.4 from [0:inf);
    parameter real exponent = 1.0;
    parameter real loexponent = 1.0;
    parameter real gtank = 5e-3 from (0:inf);
    parameter real gbit0 = 0.0;
    parameter real gbit1 = 0.0;
    parameter real gbit2 = 0.0;
    parameter real common = 0.6;

    parameter real fcarrier = 4.488e9 from (0:inf);
    parameter real sharpness = 0.02 from (0:inf);

    real supply, half, cap0, cap1, cap2, tail0, tail1, tail2, tail3;
    real offunits, cbank, vlow, vmid, vup, cvaractor;
    real itail, scale, amplitude, tank, ctotal, f, theta;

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

        // well node, fed from VTUNE and returned to VDD
        I(well) <+ V(well) - V(VTUNE, VSS);
        I(well) <+ ddt((rwell + rsource) * cwell * (V(well) - gainwell * supply));

        // ripple on each section's gate and on the off drains
        I(gatelow) <+ V(gatelow) + ddt(taulow * (V(gatelow) - gainlow * supply));
        I(gatemid) <+ V(gatemid) + ddt(taumid * (V(gatemid) - gainmid * supply));
        I(gateup) <+ V(gateup) + ddt(tauup * (V(gateup) - gainup * supply));
        I(drain) <+ V(drain) + ddt(taudrain * (V(drain) - gaindrain * supply));

        // bank
        cbank = cbit0 * cap0 + cbit1 * cap1 + cbit2 * cap2;
        offunits = (1 - cap0) + 2 * (1 - cap1) + 4 * (1 - cap2);

        // tail current and amplitude, with the supply
        itail = itailbase + itail0 * tail0 + itail1 * tail1 + itail2 * tail2 + itail3 * tail3;
        itail = itail * (1 + isupply * (supply - vnominal));
        scale = itail / ifit;
        amplitude = lofit * pow(scale, loexponent);
        tank = tankfit * pow(scale, exponent) * gtank / (gtank + gbit0 * cap0 + gbit1 * cap1 + gbit2 * cap2);

        // varactor sections, by the well's voltage above each gate and half the tank's swing
        vlow = V(well) - reflow - V(gatelow);
        vmid = V(well) - refmid - V(gatemid);
        vup = V(well) - refup - V(gateup);
        cvaractor = swinglow * swept(vlow, threshold, width, 0.5 * couplinglow * tank)
            + swingmid * swept(vmid, threshold, width, 0.5 * couplingmid * tank)
            + swingup * swept(vup, threshold, width, 0.5 * couplingup * tank);

        ctotal = cfixed + cbank + cvaractor + clarge + ccurrent * (scale - 1) + csupply * (supply - vnominal)
            + cdrain * offunits / 7 * V(drain);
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
