// Buffers the trim code to the drain switches and drives the ATEST and curvature switches.
module volpin_ctrl (
    input  logic [4:0] trim,
    input  logic       test_en,
    input  logic       curv_en,
    output logic [4:0] en,    // trim array drain-switch gates
    output logic       on,    // transmission gate nfet
    output logic       on_n,  // transmission gate pfet
    output logic       curv,  // curvature branch switches, high in the mode
    output logic       curv_n // their complement
);

  assign en     = trim;
  assign on     = test_en;
  assign on_n   = ~test_en;
  assign curv   = curv_en;
  assign curv_n = ~curv_en;

endmodule
