// ---------------------------------------------------------------------------
// tupchop_track.sv  open-loop integrators driven from a file
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tupchop_track;

  `include "loop_frame.svh"

  // the chopper state and the loads come from the drive file
  // drive and table files
  integer drive_fd, table_fd;

  initial begin
    drive_fd = $fopen("drive.txt", "r");
    if (drive_fd == 0) $fatal(1, "drive.txt: cannot open");
    table_fd = $fopen("track.txt", "w");
    if (table_fd == 0) $fatal(1, "track.txt: cannot open");
    $fwrite(table_fd, "n v1 v2\n");
  end

  always @(posedge chclk) begin
    real ch_level, load_flag;
    if ($fscanf(drive_fd, "%f %f %f %f %f %f", x, y, ch_level, load_flag, v1_load, v2_load) != 6)
      $fatal(1, "drive.txt: no row for cycle %0d of %0d", n, cycles);
    if (ch_level != 1.0 && ch_level != -1.0)
      $fatal(1, "drive.txt: ch of cycle %0d is not +1 or -1", n);
    if (load_flag != 0.0 && load_flag != 1.0)
      $fatal(1, "drive.txt: load of cycle %0d is not 0 or 1", n);
    ch   = (ch_level > 0.0);
    load = (load_flag != 0.0);
  end

  always @(posedge strobe) begin
    $fwrite(table_fd, "%0d %.17g %.17g\n", n, v1, v2);
    if (n == cycles - 1) begin
      $fclose(table_fd);
      $finish;
    end
  end

endmodule
