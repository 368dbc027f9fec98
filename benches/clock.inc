* ============================================================================
* clock.inc  1 MHz controller clock with 2 ns edges
* ============================================================================
* Each edge has a breakpoint 0.1 ns past the bridge's threshold, so the
* controller sees every edge at the same point of its ramp, whatever the
* time step.

Vclk  clk_a   0 PWL(0 0 0.5u 0 0.5011u {0.55 * dvdd} 0.502u {dvdd} 1u {dvdd}
+                   1.0011u {0.45 * dvdd} 1.002u 0 1.5u 0) r=0.5u
