module argkmod_digital (CLK, RST_N, BS);
  input CLK;
  input RST_N;
  output BS;
  wire _131_;
  sg13g2_buf_8 _131_ (
    .A(RST_N),
    .X(_000_)
  );
  sg13g2_nand2_1 _140_ (
    .A(_000_),
    .B(_001_),
    .Y(_002_)
  );
  sg13g2_tiehi _220_ (
    .L_HI(_003_)
  );
  (* src = "../../rtl/argkmod_phases.sv:87.5-103.8" *)
  sg13g2_dfrbpq_1 \phases.cycle[0]$_DFFE_PN1P_  (
    .CLK(CLK),
    .D(_002_),
    .Q(BS),
    .RESET_B(_003_)
  );
endmodule
