// ============================================================================================
// tulsar_analog -- real-number model of tulsar's analog part (SystemVerilog; Icarus, Verilator)
// Ports : vin, vref (real); clk, trk, cmp_en, d[9:0], trim[6:0], hs in; dcmp out
// Role  : the sampler, the split capacitor DAC with its bridge and the trimmed comparator,
//         written as their equations. Every number comes from a parameter file that a bench
//         writes from block simulations of the transistor netlist at one corner
//         (python/tulsar_meas/blocks.py); nothing here is tuned to a figure.
// ============================================================================================
// Sampler: while trk = 1 the bottom plates follow VIN through the input TG and the 1 kOhm
//   source, dv/dt = (vin - v) / tau(v), tau(v) read from the file as a table (linear between
//   points). The ODE is advanced at every change of vin and at trk's fall, taking vin as
//   linear between the values it was given (exact for a ramp with tau held over the step); a
//   source that holds vin between changes should change it at the sampling edge too.
//   At trk's fall the top switches open: the sample is v at that instant plus the clock's
//   jitter times dv/dt, and both sampled nodes, vtop and vdum, get their kT/C.
// DAC: bottom plate k (bits 9..0 and the LSB array's termination unit t) moves from the sample
//   to vref (bit 1) or 0 (bit 0; t always 0). The MSB plates (9..5) sit on vtop, the LSB ones
//   (4..0, t) on vlsb, the bridge cb between them; cpt, cpl are the wire loads on vtop and vlsb.
//   Charge is kept on both floating nodes:
//     A dvt - cb dvl = S_M,   B dvl - cb dvt = S_L,   A = C_M + cb + cpt,  B = C_L + cb + cpl
//     dvt = (B S_M + cb S_L) / (A B - cb^2),   S_M = sum_M C_k dV_k,  S_L = sum_L C_k dV_k
// Comparator (inp = vdum, inn = vtop): its latch decides at the fall of clk in the cycles that
//   cmp_en (latched while clk is low, as clkgen does) enables, and holds dcmp until the next:
//     dcmp = (vdum - vtop - x(trim, hs) + n) > 0,  x = off + step (trim - 63.5 + (hs ? 1 : -1) / 4)
//   x is the input offset at which the preamplifier balances; n its input-referred noise, a
//   new Gaussian value a decision. While trk = 1 (calibration and tracking) vtop and vdum are
//   both held at vcm, so the decision is on the offset alone, as in the trim search.
// Plusargs: +tulsar_params=FILE (else the parameter PARAMS), +tulsar_seed=N (noise), and for
//   the benches +tulsar_noiseless (no kT/C, comparator noise or jitter), +tulsar_notrack (the
//   sample is vin itself at the edge: no tracking lag).
`timescale 1ns/1ps
module tulsar_analog #(
    parameter        PARAMS = "tulsar_params.txt",
    parameter int    SEED   = 1
) (
    input  real        vin,
    input  real        vref,
    input  logic       clk,
    input  logic       trk,
    input  logic       cmp_en,
    input  logic [9:0] d,
    input  logic [6:0] trim,
    input  logic       hs,
    output logic       dcmp
);
    localparam real K_BOLTZ = 1.380649e-23;
    localparam int  NTAU    = 32;

    // ---- parameters, from the file ----
    real c_plate [0:10];   // plate capacitance: 0..9 the bits, 10 the termination unit (F)
    int  n_units [0:10];   // units read on each plate
    real cb, cpt, cpl;     // bridge, wire loads on vtop and vlsb (F)
    real cdum, cpd;        // dummy array and wire load on vdum (F)
    real off, step;        // offset at zero trim current and one trim step (V, input-referred)
    real noise_rms;        // comparator input-referred noise (V rms)
    real jitter_rms;       // sampling-edge jitter (s rms)
    real temp_k;           // temperature of the corner (K)
    real tau_v [0:NTAU-1], tau_s [0:NTAU-1];
    int  n_tau;

    // ---- state ----
    real    v_bus;         // bottom-plate (bus) voltage while tracking
    real    vin_last;      // vin at the last step of the ODE
    realtime t_last;       // time of that step
    real    slope_in;      // vin's slope over the last step (V/s)
    real    v_held;        // the sample
    real    n_top, n_dum;  // kT/C of vtop and vdum (V)
    logic   en_q;          // cmp_en as latched while clk is low
    logic   tracking;      // the bus follows vin (from trk's rise to the sampling edge)
    logic   noisy, lag;
    longint unsigned rng;  // xorshift64* state

    // ---- a seeded Gaussian source (xorshift64*, Box-Muller) ----
    function real uniform01();
        longint unsigned x;
        x = rng;
        x = x ^ (x >> 12);
        x = x ^ (x << 25);
        x = x ^ (x >> 27);
        rng = x;
        x = x * 64'h2545F4914F6CDD1D;
        return (real'(x >> 11) + 0.5) / 9007199254740992.0;  // (0, 1)
    endfunction

    function real gauss();
        real u1, u2;
        u1 = uniform01();
        u2 = uniform01();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ---- tau(v): linear between the table's points, held beyond its ends ----
    function real tau_of(input real v);
        int i;
        if (v <= tau_v[0]) return tau_s[0];
        for (i = 1; i < n_tau; i++)
            if (v <= tau_v[i])
                return tau_s[i-1] + (tau_s[i] - tau_s[i-1]) * (v - tau_v[i-1]) / (tau_v[i] - tau_v[i-1]);
        return tau_s[n_tau-1];
    endfunction

    // ---- the ODE up to now: vin taken as linear from its last value, tau held over the step
    task advance();
        real dt, s, tau, a;
        dt = ($realtime - t_last) * 1e-9;
        if (dt > 0.0) begin
            s = (vin - vin_last) / dt;
            slope_in = s;
            if (lag && tracking) begin
                tau   = tau_of(v_bus);
                a     = $exp(-dt / tau);
                v_bus = vin - s * tau + (v_bus - vin_last + s * tau) * a;
            end
        end
        vin_last = vin;
        t_last   = $realtime;
    endtask

    // ---- the DAC: vtop's move from the sample vs for trial code dd, charge kept on both
    // nodes; linear in the plates' moves, so dvt = sum_k g_k dV_k with the weights g_k of
    // weights(), taken once from the file's capacitances
    real g [0:10];
    real g_sum;
    task weights();
        real cm, cl, a, b, det;
        int k;
        cm = 0.0; cl = 0.0;
        for (k = 0; k <= 10; k++)
            if (k >= 5 && k <= 9) cm += c_plate[k]; else cl += c_plate[k];
        a = cm + cb + cpt;
        b = cl + cb + cpl;
        det = a * b - cb * cb;
        g_sum = 0.0;
        for (k = 0; k <= 10; k++) begin
            g[k] = ((k >= 5 && k <= 9) ? b : cb) * c_plate[k] / det;
            g_sum += g[k];
        end
    endtask

    // sum of g_k over the bits set in a code, one entry a code (looked up at each decision)
    real g_code [0:1023];
    task code_table();
        int c, k;
        for (c = 0; c < 1024; c++) begin
            g_code[c] = 0.0;
            for (k = 0; k < 10; k++) if (c[k]) g_code[c] += g[k];
        end
    endtask

    // capacitance vtop presents to its top switch as it opens (plates held by the bus)
    function real c_top_node();
        real cm, cl;
        int k;
        cm = 0.0; cl = 0.0;
        for (k = 0; k <= 10; k++)
            if (k >= 5 && k <= 9) cm += c_plate[k]; else cl += c_plate[k];
        return cm + cpt + cb * (cl + cpl) / (cb + cl + cpl);
    endfunction

    // ---- reading the parameter file: "key value" lines, "unit PLATE value", "tau V s" ----
    task read_params(input string fname);
        int fd, r, k;
        string key, plate;
        real a, b;
        bit seen_off, seen_step, seen_noise, seen_jit, seen_temp, seen_cb, seen_cpt, seen_cpl;
        bit seen_cdum, seen_cpd;
        seen_off = 0; seen_step = 0; seen_noise = 0; seen_jit = 0; seen_temp = 0; seen_cb = 0;
        seen_cpt = 0; seen_cpl = 0; seen_cdum = 0; seen_cpd = 0;
        for (k = 0; k <= 10; k++) begin c_plate[k] = 0.0; n_units[k] = 0; end
        n_tau = 0;
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "tulsar_analog: cannot open the parameter file %s", fname);
        while (!$feof(fd)) begin
            r = $fscanf(fd, "%s", key);
            if (r != 1) break;
            if (key == "#") begin
                r = $fgets(plate, fd);                       // a comment line
            end else if (key == "unit") begin
                r = $fscanf(fd, "%s %g", plate, a);
                if (r != 2) $fatal(1, "tulsar_analog: %s: bad unit line", fname);
                if (plate == "t") k = 10;
                else if (plate.len() == 1 && plate[0] >= "0" && plate[0] <= "9") k = plate.atoi();
                else $fatal(1, "tulsar_analog: %s: no plate %s", fname, plate);
                c_plate[k] += a;
                n_units[k] += 1;
            end else if (key == "tau") begin
                r = $fscanf(fd, "%g %g", a, b);
                if (r != 2 || n_tau >= NTAU || b <= 0.0) $fatal(1, "tulsar_analog: %s: bad tau line", fname);
                if (n_tau > 0 && a <= tau_v[n_tau-1]) $fatal(1, "tulsar_analog: tau points must rise in v");
                tau_v[n_tau] = a; tau_s[n_tau] = b; n_tau++;
            end else begin
                r = $fscanf(fd, "%g", a);
                if (r != 1) $fatal(1, "tulsar_analog: %s: no value for %s", fname, key);
                if      (key == "bridge")   begin cb = a;         seen_cb = 1;    end
                else if (key == "cpar_top") begin cpt = a;        seen_cpt = 1;   end
                else if (key == "cpar_lsb") begin cpl = a;        seen_cpl = 1;   end
                else if (key == "dummy")    begin cdum = a;       seen_cdum = 1;  end
                else if (key == "cpar_dum") begin cpd = a;        seen_cpd = 1;   end
                else if (key == "offset_v") begin off = a;        seen_off = 1;   end
                else if (key == "step_v")   begin step = a;       seen_step = 1;  end
                else if (key == "noise_v")  begin noise_rms = a;  seen_noise = 1; end
                else if (key == "jitter_s") begin jitter_rms = a; seen_jit = 1;   end
                else if (key == "temp_k")   begin temp_k = a;     seen_temp = 1;  end
                else $fatal(1, "tulsar_analog: %s: unknown key %s", fname, key);
            end
        end
        $fclose(fd);
        if (!(seen_off && seen_step && seen_noise && seen_jit && seen_temp && seen_cb && seen_cpt
              && seen_cpl && seen_cdum && seen_cpd))
            $fatal(1, "tulsar_analog: %s lacks a parameter", fname);
        for (k = 0; k <= 10; k++)
            if (n_units[k] == 0) $display("tulsar_analog: plate %0d has no unit in %s", k, fname);
        if (n_tau < 2) $fatal(1, "tulsar_analog: %s: tau needs two points at least", fname);
    endtask

    initial begin
        string fname;
        int s;
        if (!$value$plusargs("tulsar_params=%s", fname)) fname = PARAMS;
        if (!$value$plusargs("tulsar_seed=%d", s)) s = SEED;
        read_params(fname);
        weights();
        code_table();
        noisy = !$test$plusargs("tulsar_noiseless");
        lag   = !$test$plusargs("tulsar_notrack");
        rng   = 64'h9E3779B97F4A7C15 ^ longint'(s) * 64'd6364136223846793005;
        if (rng == 0) rng = 1;
        v_bus = 0.0; vin_last = 0.0; t_last = 0.0; slope_in = 0.0;
        tracking = (trk === 1'b1); v_held = 0.0; n_top = 0.0; n_dum = 0.0; en_q = 1'b0; dcmp = 1'b0;
    end

    always @(vin) advance();

    // tracking starts: the ODE picks up from the held bus, with vin as it is now (the bus was
    // off the input through the conversion)
    always @(posedge trk) begin
        tracking = 1'b1;
        vin_last = vin;
        t_last   = $realtime;
    end

    // the sampling edge: the top switches open
    always @(negedge trk) begin
        real jit, dvdt;
        advance();
        tracking = 1'b0;
        jit  = noisy ? jitter_rms * gauss() : 0.0;
        dvdt = lag ? (vin - v_bus) / tau_of(v_bus) : slope_in;
        v_held = (lag ? v_bus : vin) + jit * dvdt;
        n_top  = noisy ? gauss() * $sqrt(K_BOLTZ * temp_k / c_top_node()) : 0.0;
        n_dum  = noisy ? gauss() * $sqrt(K_BOLTZ * temp_k / (cdum + cpd)) : 0.0;
    end

    // the comparator: decides at clk's fall when enabled, then latches the next enable
    always @(negedge clk) begin
        real vdiff, n;
        if (en_q) begin
            // vtop - vcm = n_top + sum_k g_k vref d_k - g_sum v_held (the termination unit to 0)
            vdiff = (trk === 1'b1) ? 0.0 : (n_dum - n_top - (g_code[d] * vref - g_sum * v_held));
            n     = noisy ? noise_rms * gauss() : 0.0;
            dcmp <= (vdiff - (off + step * (trim - 63.5 + (hs ? 0.25 : -0.25))) + n) > 0.0;
        end
        en_q = (cmp_en === 1'b1);
    end
endmodule
