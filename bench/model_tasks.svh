// A clock that gives no 64 periods within 1 us reads 0 MHz
task automatic measure(output real mhz);
    realtime first;
    mhz = 0.0;
    fork
        begin
            @(posedge clk_out);
            first = $realtime;
            repeat (64) @(posedge clk_out);
            mhz = 64.0 / ($realtime - first) * 1.0e6;
        end
        #(1.0e6);
    join_any
    disable fork;
endtask

// Enable rises, then done or the time-out. A search that never ends reads as done at the
// time-out.
task automatic calibrate(output real done_us);
    realtime first_edge;
    en = 1'b1;
    @(posedge ref_clk);
    first_edge = $realtime;
    fork
        @(posedge done);
        #(TIMEOUT_PS);
    join_any
    disable fork;
    done_us = ($realtime - first_edge) * 1.0e-6;
endtask
