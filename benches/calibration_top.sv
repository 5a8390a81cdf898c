// ------------------------------------------------------------------------------
// calibration_top.sv  simulation precision for the calibration testbench
// ------------------------------------------------------------------------------
// Elaborated as a second root beside oroquad_ctrl. Its femtosecond precision sets the
// simulator's, so fb8 edges keep their exact place against clk_l.
`timescale 1ns/1fs

module calibration_precision;
endmodule
