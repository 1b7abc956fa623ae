// -----------------------------------------------------------------------------
// ilmara_tb.sv: preamplifier step into the channel model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ilmara_tb;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------
    // +wave=FILE      out against time, as ngspice wrdata writes it
    // +amp=V +tstep=S step of the preamplifier output
    // +code=N         padding code
    // +record=S       length of the record
    // +wake=S         time at which en rises from sleep; without it the channel
    //                 starts enabled
    real   amp      = 0.25;
    real   tstep    = 200e-9;
    real   record   = 2e-6;
    real   wake     = -1;
    int    code     = 8;
    string wave     = "model.txt";

    localparam real BASE  = 0.8;
    localparam real EDGE  = 5e-9;
    localparam real DECAY = 50e-6;

    real        in, out, tbus, qinj;
    logic       en;
    logic [3:0] trim;
    logic [1:0] tsel;
    logic       fire;

    ilmara_model dut (.in(in), .en(en), .trim(trim), .tsel(tsel), .fire(fire),
                      .out(out), .tbus(tbus), .qinj(qinj));

    // preamplifier output: step with a 5 ns edge and a 50 us decay
    function automatic real preamp(input real time_s);
        real rise;
        if (time_s <= tstep)
            return BASE;
        rise = (time_s - tstep) / EDGE;
        if (rise > 1)
            rise = 1;
        return BASE + amp * rise * $exp(-(time_s - tstep) / DECAY);
    endfunction

    // -------------------------------------------------------------------------
    // Stimulus and record
    // -------------------------------------------------------------------------
    // The bench runs half a model step out of phase and sets in half a step
    // ahead, so that the model samples the stimulus exactly at its own steps.
    initial begin
        int  file;
        real step, now;
        void'($value$plusargs("amp=%f", amp));
        void'($value$plusargs("tstep=%f", tstep));
        void'($value$plusargs("record=%f", record));
        void'($value$plusargs("wake=%f", wake));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("wave=%s", wave));

        file = $fopen(wave, "w");
        if (file == 0)
            $fatal(1, "ilmara_tb: cannot write %s", wave);
        in   = preamp(0);
        en   = (wake < 0);
        trim = code;
        tsel = 0;
        fire = 0;

        #0;
        step = dut.time_step;
        #(step * 0.5e9);
        forever begin
            now = $realtime * 1e-9 - step / 2;
            if (now > record)
                break;
            $fwrite(file, "%.6e %.9e\n", now, out);
            in = preamp(now + step);
            if (wake >= 0 && now + step >= wake)
                en = 1;
            #(step * 1e9);
        end
        $fclose(file);
        $finish;
    end

endmodule
