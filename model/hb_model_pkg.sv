`timescale 1ns / 1ps

package hb_model_pkg;

    // every parameter is a plusarg, and a missing one stops the run
    function automatic real need(input string key);
        real value;
        if (!$value$plusargs({key, "=%g"}, value)) begin
            $display("Error: missing plusarg +%s=VALUE", key);
            $fatal(1, "missing plusarg +%s", key);
        end
        return value;
    endfunction

endpackage
