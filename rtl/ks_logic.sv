// Control logic of the PLL: sequencer, band search, lock detection and registers.
module ks_logic (
    input  logic       clk,         // CKLOG, half the reference
    input  logic       rst_n,
    input  logic       tap16,       // VCO / 16
    input  logic       divck,       // VCO / 32
    input  logic       pfd_up,
    input  logic       pfd_dn,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic       preset,
    output logic       fllen,
    output logic       ssen,
    output logic       dzsel,
    output logic       div_rst,
    output logic       lock,
    output logic       calfail
);

    logic       rst_sync_n;
    logic       up_seen;
    logic       dn_seen;
    logic       divider_active;
    logic [9:0] count;
    logic       counter_clear;
    logic       gate;
    logic [3:0] search_band;
    logic       search_start;
    logic       search_run;
    logic       search_done;
    logic       search_fail;
    logic [9:0] last_count;
    logic [7:0] window;
    logic       detect_run;
    logic [2:0] quiet_windows;
    logic       lost;
    logic [2:0] state;
    logic [1:0] retries;
    logic       enable;
    logic       manual;
    logic       force_acquire;
    logic [3:0] manual_band;

    ks_reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // PFD AND DIVIDER WATCH
    ks_pulse_catch up_catch (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .pulse (pfd_up),
        .seen  (up_seen)
    );

    ks_pulse_catch dn_catch (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .pulse (pfd_dn),
        .seen  (dn_seen)
    );

    ks_activity divider_watch (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .edge_in (divck),
        .active  (divider_active)
    );

    ks_lock_detect lock_detect (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .run            (detect_run),
        .pulse_seen     (up_seen || dn_seen),
        .divider_active (divider_active),
        .quiet_windows  (quiet_windows),
        .lost           (lost)
    );

    // BAND SEARCH
    ks_tap_counter tap_counter (
        .tap16 (tap16),
        .rst_n (rst_sync_n),
        .clear (counter_clear),
        .gate  (gate),
        .count (count)
    );

    ks_band_search band_search (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .run           (search_run),
        .start         (search_start),
        .count         (count),
        .counter_clear (counter_clear),
        .gate          (gate),
        .band          (search_band),
        .done          (search_done),
        .fail          (search_fail),
        .last_count    (last_count),
        .window        (window)
    );

    // SEQUENCE
    ks_sequencer sequencer (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .manual        (manual),
        .force_acquire (force_acquire),
        .search_done   (search_done),
        .search_fail   (search_fail),
        .quiet_windows (quiet_windows),
        .lost          (lost),
        .state         (state),
        .search_start  (search_start),
        .search_run    (search_run),
        .detect_run    (detect_run),
        .retries       (retries),
        .preset        (preset),
        .fllen         (fllen),
        .ssen          (ssen),
        .dzsel         (dzsel),
        .div_rst       (div_rst),
        .lock          (lock),
        .calfail       (calfail)
    );

    assign band = manual ? manual_band : search_band;

    // REGISTERS
    ks_registers registers (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .enable        (enable),
        .manual        (manual),
        .force_acquire (force_acquire),
        .manual_band   (manual_band),
        .state         (state),
        .lock          (lock),
        .calfail       (calfail),
        .retries       (retries),
        .band          (band),
        .window        (window),
        .last_count    (last_count)
    );

endmodule
