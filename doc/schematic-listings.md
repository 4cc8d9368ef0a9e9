# Schematic listings

Two benches read hb_opamp's devices by their schematic names: the headroom of each op-amp's signal-path devices and the noise share of each block and device. An extracted op-amp renumbers its devices, so these benches run on the schematic only, always with `--schematic`. They are listed in `benches/benches.toml` with the others, but no row of the specification names them, so `signoff run` never runs them.

| Bench | Deck | Figures |
|---|---|---|
| headroom | `benches/headroom.sp` | least vds - vdsat over the 16 signal-path devices of each op-amp (`benches/lib/headroom.inc`), at +full scale (headroom_pos_oa1_mv, headroom_pos_oa2_mv) and at -full scale (headroom_neg_oa1_mv, headroom_neg_oa2_mv) |
| noise_shares | `benches/noise_shares.sp` | input-referred noise at 10 kHz of each block (share_oa1_nv, share_oa2_nv, share_lad_nv, share_bias_nv, share_buf_nv) and the eight largest devices, from ngspice's device listing by `benches/lib/noise_shares.py` |

`make headroom` and `make noise-shares` run each bench at the five sign-off corners in both ranges and keep the lines in `build/listings/`. A target fails when a run fails or prints an Error line. `make crossings` runs both benches at the crossings of `crossings/crossings.toml` as well.

## Headroom

Full scale is 40 mV at x8 and 4 mV at x64. Each entry is the lesser of the two ends of full scale, in mV. The figures below are from the schematic, by `make headroom` for the sign-off corners and by the two benches' commands of `make crossings` (`signoff sim crossings/crossings.toml headroom --corner C --at g64=0,1 --schematic`) for the crossings.

| Corner | Bias current | OA1, x8 | OA2, x8 | OA1, x64 | OA2, x64 |
|---|---|---|---|---|---|
| tt | 11.5 uA | 74.6 | 74.6 | 74.7 | 74.7 |
| ss_cold | 8.5 uA | 62.1 | 62.1 | 62.3 | 62.3 |
| ss_hot | 11.6 uA | 83.3 | 83.3 | 83.5 | 83.5 |
| ff_cold | 11.5 uA | 59.6 | 59.6 | 59.6 | 59.7 |
| ss_hot_passives_low | 15.8 uA | 72.6 | 72.6 | 72.8 | 72.8 |
| ss_cold_passives_low (crossing) | 11.7 uA | 56.4 | 56.4 | 56.7 | 56.7 |
| ff_cold_passives_high (crossing) | 8.4 uA | 64.8 | 64.8 | 64.8 | 64.8 |
| ff_hot_low_supply (crossing) | 15.4 uA | 35.0 | 35.0 | 35.0 | 35.0 |
| ff_hot_high_supply (crossing) | 15.5 uA | 40.5 | 40.5 | 40.5 | 40.5 |

Every signal-path device stays in saturation over full scale. The least margin is 35.0 mV, at ff_hot_low_supply, and 40.5 mV at ff_hot_high_supply, both the diode-side mirror cascode xcp1's; over the five sign-off corners it is 59.6 mV, at ff_cold.

## Noise shares

Each entry is a density at 10 kHz referred to vinp - vinn, in nV/rtHz, with the bridge noiseless. The shares add in power to the total. The figures are from the schematic, by `make noise-shares` for the sign-off corners and by `signoff sim crossings/crossings.toml noise_shares --corner C --at g64=0,1 --schematic` for the crossings.

| Corner | Range | Total | OA1 | OA2 | Ladder | Bias | Buffer |
|---|---|---|---|---|---|---|---|
| tt | x8 | 16.39 | 8.67 | 8.67 | 10.89 | 0.13 | 0.06 |
| tt | x64 | 13.03 | 8.67 | 8.67 | 4.43 | 0.11 | 0.04 |
| ss_cold | x8 | 15.33 | 8.10 | 8.10 | 10.19 | 0.15 | 0.08 |
| ss_cold | x64 | 12.22 | 8.10 | 8.10 | 4.26 | 0.11 | 0.05 |
| ss_hot | x8 | 18.87 | 9.65 | 9.65 | 13.03 | 0.16 | 0.09 |
| ss_hot | x64 | 14.74 | 9.65 | 9.65 | 5.55 | 0.13 | 0.06 |
| ff_cold | x8 | 13.58 | 7.35 | 7.35 | 8.73 | 0.15 | 0.04 |
| ff_cold | x64 | 10.94 | 7.35 | 7.35 | 3.40 | 0.13 | 0.03 |
| ss_hot_passives_low | x8 | 17.25 | 9.16 | 9.16 | 11.39 | 0.11 | 0.05 |
| ss_hot_passives_low | x64 | 13.89 | 9.16 | 9.16 | 5.01 | 0.10 | 0.03 |
| ss_cold_passives_low (crossing) | x8 | 13.95 | 7.60 | 7.60 | 8.89 | 0.09 | 0.04 |
| ss_cold_passives_low (crossing) | x64 | 11.41 | 7.60 | 7.60 | 3.83 | 0.07 | 0.03 |
| ff_cold_passives_high (crossing) | x8 | 14.94 | 7.81 | 7.81 | 10.05 | 0.19 | 0.08 |
| ff_cold_passives_high (crossing) | x64 | 11.71 | 7.81 | 7.81 | 3.88 | 0.17 | 0.05 |
| ff_hot_low_supply (crossing) | x8 | 17.31 | 9.26 | 9.26 | 11.32 | 0.11 | 0.05 |
| ff_hot_low_supply (crossing) | x64 | 13.96 | 9.26 | 9.26 | 4.83 | 0.10 | 0.04 |
| ff_hot_high_supply (crossing) | x8 | 16.96 | 9.00 | 9.00 | 11.21 | 0.11 | 0.05 |
| ff_hot_high_supply (crossing) | x64 | 13.52 | 9.00 | 9.00 | 4.57 | 0.10 | 0.03 |

At x64 the two op-amps give most of the noise, and the eight input-pair halves (xin1a, xin1b, xin2a and xin2b of each) are the largest devices, 3.23 nV/rtHz each at tt. At x8 the ladder's share is the largest, because each sense tap sits behind about seven units of the string (56 in parallel with 8, 3.5 kohm), against about one unit at x64. The resistors' shares hold their thermal noise only, because the kit models no flicker noise in res_high_po.
