// Real-number model of the regulated doubler, clocked by the shaper RTL.

`timescale 1ns/1ps

module enkshapedpump_model;

  // OPERATING POINT
  real vdd;                   // supply, V
  real vref;                  // VFB at which the OTA gives the pass current diode_current * mirror_ratio, V
  real iload;                 // load, A
  real clock_ns;              // CLK period: 25 with SPREAD high, 62.5 for the fixed clock
  int  spread;

  // DIVIDER AND VOUT LOADS
  real divider_ratio;
  real divider_r;             // VOUT to VSS through the divider, ohm
  real startup_r;             // VOUT to VSS through the start-up block (bleeder), ohm
  real driver_charge;         // charge that the gate driver takes from VOUT each pump period, C

  // CAPACITORS
  real c_out, c_fly, c_drv, c_vg;

  // PUMP
  real r_charge;              // M1 + M3
  real r_transfer;            // M4 + M2
  real mirror_ratio;          // MPP current over the diode's
  real saturation_v;          // MPP's saturation voltage
  real charge_on_ns, charge_off_ns;       // delay from the PCLK edge that ends or starts the half
  real transfer_on_ns, transfer_off_ns;

  // OTA
  real ota_gm;                // input stage into ctl, A/V
  real ota_ro;                // ctl to its rest level, ohm
  real rz, cc;                // zero network on ctl
  real pass_gm;               // pass current against ctl (mirror_ratio * Gm), A/V
  real diode_current;         // diode current at the balance point, A
  real diode_gm;

  // RUN CONTROL
  real step_ns, sample_ns, enable_ns, stop_ns;
  string out_file;

  // SHAPER
  logic clk = 1'b1;
  logic en = 1'b0;
  logic por = 1'b0;
  logic spread_in;
  logic pclk, run;

  shaper shaper_dut (.clk(clk), .en(en), .por(por), .spread(spread_in), .pclk(pclk), .run(run));

  initial begin
    wait (clock_ns > 0.0);
    forever #(clock_ns / 2) clk = ~clk;
  end

  // PCLK EDGES
  real rise_ns = -1.0e9;
  real fall_ns = -1.0e9;
  real first_rise_ns = -1.0;
  int  edges = 0;

  always @(posedge pclk) begin
    rise_ns = $realtime;
    if (first_rise_ns < 0) first_rise_ns = $realtime;
    edges++;
  end

  always @(negedge pclk) fall_ns = $realtime;

  // ROUND MARKS
  int marks;
  logic [3:0] last_step = 4'd0;

  always @(shaper_dut.step) begin
    if (shaper_dut.step == 4'd0 && last_step == 4'd15) $fdisplay(marks, "round %.3f", $realtime);
    last_step = shaper_dut.step;
  end

  function automatic real number(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model: plusarg +%s= missing", name);
    return value;
  endfunction

  // STATE
  real vout, vfly, vdrv, zero_v, diode_i;
  real ctl_v, pass_i, charge_i, transfer_i, load_i, vfb;
  bit  charging, transferring;
  real now_ns, next_sample_ns;
  real last_rise_seen = -1.0e9;
  real last_fall_seen = -1.0e9;
  int  out;

  initial begin
    vdd            = number("vdd");
    vref           = number("vref");
    iload          = number("iload");
    clock_ns       = number("clock_ns");
    spread         = int'(number("spread"));
    divider_ratio  = number("divider_ratio");
    divider_r      = number("divider_r");
    startup_r      = number("startup_r");
    driver_charge  = number("driver_charge");
    c_out          = number("c_out");
    c_fly          = number("c_fly");
    c_drv          = number("c_drv");
    c_vg           = number("c_vg");
    r_charge       = number("r_charge");
    r_transfer     = number("r_transfer");
    mirror_ratio   = number("mirror_ratio");
    saturation_v   = number("saturation_v");
    charge_on_ns   = number("charge_on_ns");
    charge_off_ns  = number("charge_off_ns");
    transfer_on_ns = number("transfer_on_ns");
    transfer_off_ns = number("transfer_off_ns");
    ota_gm         = number("ota_gm");
    ota_ro         = number("ota_ro");
    rz             = number("rz");
    cc             = number("cc");
    pass_gm        = number("pass_gm");
    diode_current  = number("diode_current");
    diode_gm       = number("diode_gm");
    step_ns        = number("step_ns");
    sample_ns      = number("sample_ns");
    enable_ns      = number("enable_ns");
    stop_ns        = number("stop_ns");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "model: plusarg +out= missing");
    spread_in = spread != 0;

    out = $fopen(out_file, "w");
    marks = $fopen({out_file, ".marks"}, "w");
    if (out == 0 || marks == 0) $fatal(1, "model: cannot write %s", out_file);

    // START IN THE RUNNING STATE
    // Wake-up is not modelled, so VOUT starts at its target and every node at its running level.
    vout = vref / divider_ratio;
    vfly = vdd;
    vdrv = vout - vdd;
    zero_v = 0.0;
    diode_i = diode_current;
    next_sample_ns = 0.0;

    while ($realtime < stop_ns) begin
      now_ns = $realtime;
      if (now_ns >= enable_ns) en = 1'b1;

      // PHASES
      // Each half starts and ends a fixed delay after its PCLK edge, as the gate driver's sensed
      // break-before-make does. The transfer half needs RUN, as in the gate driver.
      if (pclk) begin
        charging = now_ns < rise_ns + charge_off_ns;
        transferring = run && now_ns >= rise_ns + transfer_on_ns;
      end else begin
        charging = en && now_ns >= fall_ns + charge_on_ns;
        transferring = run && now_ns < fall_ns + transfer_off_ns;
      end

      if (en) begin
        // DIVIDER AND OTA
        // The OTA is linear about its balance point: gm into ctl, which sees ro to its rest level
        // and rz in series with cc.
        vfb = divider_ratio * vout;
        ctl_v = (ota_gm * (vref - vfb) + zero_v / rz) / (1.0 / ota_ro + 1.0 / rz);
        zero_v += (ctl_v - zero_v) / rz / cc * step_ns * 1e-9;

        // DIODE AND PASS DEVICE
        // The diode follows the transconductor through the pole of c_vg against its own gm.
        diode_i += (diode_current + pass_gm / mirror_ratio * ctl_v - diode_i) * diode_gm / c_vg * step_ns * 1e-9;
        if (diode_i < 0.0) diode_i = 0.0;
        pass_i = mirror_ratio * diode_i * triode(vdd - vdrv);

        // SWITCHES
        charge_i = charging ? (vdd - vfly) / r_charge : 0.0;
        transfer_i = transferring ? (vdrv + vfly - vout) / r_transfer : 0.0;

        // NODES
        load_i = iload + vout / divider_r + vout / startup_r;
        vdrv += (pass_i - transfer_i) / c_drv * step_ns * 1e-9;
        vfly += (charge_i - transfer_i) / c_fly * step_ns * 1e-9;
        vout += (transfer_i - load_i) / c_out * step_ns * 1e-9;
      end

      // GATE DRIVER CHARGE
      // Taken from VOUT in two equal parts, at each PCLK edge.
      if (rise_ns != last_rise_seen) begin
        last_rise_seen = rise_ns;
        vout -= 0.5 * driver_charge / c_out;
      end
      if (fall_ns != last_fall_seen) begin
        last_fall_seen = fall_ns;
        vout -= 0.5 * driver_charge / c_out;
      end

      if (now_ns >= next_sample_ns) begin
        $fdisplay(out, "%.4f %.7e", now_ns, vout);
        next_sample_ns += sample_ns;
      end

      #(step_ns);
    end

    $fdisplay(marks, "first_pclk %.3f", first_rise_ns);
    $fdisplay(marks, "pclk_rises %0d", edges);
    $fclose(out);
    $fclose(marks);
    $finish;
  end

  // MPP leaves saturation as VDRV comes within saturation_v of VDD
  function automatic real triode(input real vsd);
    real x;
    if (vsd <= 0.0) return 0.0;
    x = vsd / saturation_v;
    return x >= 1.0 ? 1.0 : x * (2.0 - x);
  endfunction

endmodule
