# Ring layout, first cut

The ring, its replica and its buffer are drawn by `layout/ring.tcl` in batch Magic (`make layout`, about 1 s). Every device comes from the kit's own generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd through `magic::gencell_makecell`), with the schematic's W, L, ng and m as Tcl variables at the top of the script. A device with m copies is drawn as one device of ng times m fingers, each W/ng wide, except the tails, which form one array (below). The kit's inv_2 and inv_8 are read from its GDS with `gds readonly true`. The GDS (build/layout/ring.gds) and the .mag files are built and never committed.

## Floor plan

The cell is one row, 293 um by 77 um. The NMOS half hangs below a metal3 channel, and the PMOS half and the MIM capacitors stand above it, in one NWell. A p+ tap strip runs along the channel's lower edge and an n+ tap strip along its upper edge, each tied to its supply's track. From left to right, the row holds the replica (mirrors, swing resistor, amplifier, half stage), the tail array, the three stages and the buffer. The buffer's kit inverters and the ck port sit at the right edge.

The 21 tail units (six for each stage and three for the replica, 5u/0.5u each) are single-finger devices in one array that share a gate bar (vtail) and a source bar (VSS). Each unit's drain has its own riser to its stage's ctail track. The order is a palindrome, so every tail's centroid is at the array's middle:

    s1 s2 s3 rep s1 s2 s3 s1 s2 s3  rep  s3 s2 s1 s3 s2 s1 rep s3 s2 s1

The buffer's two tail units stay with the buffer, because its pair has no cascode and a long wire would load its common source. The replica's matched pairs (the two iref_sw sinks, the two followers and the amplifier's pair) are drawn A B B A from units of half their width, which LVS merges back. Inside a stage, the order is mirrored about the cascode: reset, inp, cascode, inn, dummy below, and cout_n, the two outn loads, the two outp loads and cout_p above.

Each device is wired the same way. Its gates are joined on the top contact row, its drains carry metal2 and are joined by a metal2 bar at mid height, and its sources are taken down on metal1 to a bar under the device. One via stack on each bar meets a metal4 riser (0.2 um), which runs straight to the net's metal3 track in the channel. Risers sit on a 0.55 um grid, with even columns for the NMOS half and odd ones for the PMOS half, so that risers from the two halves never meet. The script checks this before it draws. Nets whose spans do not overlap share a track, so the 34 nets fit on 12 tracks at a 1.0 um pitch.

A MIM's bottom plate (metal5) goes down to its riser through a via4 at its lower left corner. Its top plate is taken over a TopMetal1 strip to a TopVia1 and metal5 pad under the plate, and down from there.

## Checks

`signoff run signoff/ring.toml --only drc,lvs,pex` reports zero DRC errors in the kit's KLayout deck and an LVS match (192 devices in the extracted netlist, 70 after parallel devices are merged, all six ports in order), in about 4 s of wall time. Magic reports 679 fF of wiring in all. `signoff extract signoff/ring.toml ring` writes build/extracted/ring.spice. The schematic for LVS is build/layout/ring_schematic.spice. It holds the three xschem leaf netlists and spice/ring.spice without its wire-estimate capacitors, which are ideal elements and would fail LVS.

Rules and faults met on the way:

| check | found | cause | fix |
|---|---|---|---|
| LVS | rppd not recognised | Magic writes rppd without EXTBlock (111/0) | `layout/gds_fix.py` copies each rppd cell's pSD into EXTBlock after Magic writes the GDS |
| LVS | every MIM top plate net shorted to VSS, and the stage outputs, vbp and vcas with it | cap_cmim's .mag has no `magscale` line, so its coordinates are in lambda (10 nm) and not in internal units (5 nm). The plates were placed twice as far from the row as meant, over the channel and the vias | the script scales a .mag without magscale by two |
| DRC | TM1.a (TopMetal1 width 1.64 um), 8 places | top plate strips drawn 1.6 um wide | 1.8 um |
| DRC | M2.b (Metal2 space or notch 0.21 um), 1 place | the rppd's pad and a 0.36 um extension left a 10 nm notch | the extension follows the generated pad's edges |
| DRC | M2.b, 10 places | a 0.42 um Metal2 pad on a drain pickup left 40 to 50 nm notches against the drain columns | no pad where the stack starts on the Metal2 drain bar, which is long enough for area |
| build | a changed riser width did not reach the GDS | `load ring` read back the last run's ring.mag from the build folder, and the new run painted over it | the script deletes the build folder's .mag files first |

One floating net remains in the extracted netlist: the rppd body between its heads, which Magic keeps as its own node (5 fF to VSS). LVS does not compare resistor bodies.

## Extracted figures

The extracted ring replaced spice/ring.spice in a copy of the ringdac bench's deck (benches/ringdac.py: real bias and DAC schematics, ck load, frequency over eight cycles from ring edge 40). The schematic figures come from the same deck with spice/ring.spice and its wire estimates. All runs used the tree at 70982cf with this layout.

| corner | band, code | schematic (MHz) | extracted (MHz) | extracted / schematic |
|---|---|---|---|---|
| typ | 7, 63 | 953.1 | 823.6 | 0.864 |
| typ | 7, 48 | 911.5 | 787.0 | 0.863 |
| typ | 4, 32 | 568.1 | 486.6 | 0.857 |
| typ | 0, 0 | 309.5 | 262.1 | 0.847 |
| slow | 7, 63 | 839.4 | 713.4 | 0.850 |
| slow | 4, 32 | 586.0 | 493.8 | 0.843 |
| slow | 0, 0 | 362.5 | 302.4 | 0.834 |
| fast | 7, 63 | 1096.3 | 957.1 | 0.873 |
| fast | 4, 32 | 661.6 | 573.9 | 0.867 |
| fast | 0, 0 | 331.0 | 286.3 | 0.865 |

Near 800 MHz at typ (band 7, codes 48 to 63) the extracted ring gains 2.44 MHz per code, against 2.77 on the schematic in the same deck. The ratio falls slightly towards low frequency, so the range shrinks a little more at its bottom than at its top. It is above the 0.45 to 0.8 that other extracted rings gave on this kit, because the MIM on each output (about 55 fF) is most of the node's load, so the wiring adds a smaller share.

The whole ringdac bench with the extracted ring (two workers, 563 s of CPU at typ and 562 s at fast) gives the figures below, next to the schematic's from the ring block page. At typ, 800 MHz moves from band 6 to band 7, code 53. Slow was not run, because its band 7 ends at 713 MHz and the bench stops where it cannot reach its 800 MHz point.

| figure | typ, schematic | typ, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|
| f_low_mhz | 310.5 | 262.2 | 332.3 | 286.3 |
| f_high_mhz | 956.7 | 823.8 | 1085.8 | 957.5 |
| overlap_min_pct | 5.54 | 5.62 | 6.02 | 6.42 |
| pushing_pct_per_pct | 0.254 | 0.267 | 0.192 | 0.159 |
| gain_mhz_per_code at 800 MHz | 2.44 | 2.46 | 2.43 | 2.40 |
| gain at 800 MHz, MHz per uA of master current | 14.9 | 13.1 | 19.8 | 17.1 |
| power_mw at 800 MHz | 2.29 | 2.57 | 1.90 | 2.10 |
| code_800_band7 | | 53.5 | | 4.9 |

The extracted ring meets the drawn ring's 800 MHz row at typ and fast and misses it at slow. Each corner's six runs took 135 to 142 s of CPU (about 18 s for each schematic point and 27 to 30 s for each extracted one), and the two gain points at typ 88 s.

Wiring capacitance at typ from the extracted netlist (the sum of the capacitors that Magic gives each net, against every other net):

| net | wiring (fF) | largest parts (fF) |
|---|---|---|
| stage1_p | 35.2 | VSS 8.6, own tail 8.2, VDD 7.1 |
| stage1_n | 40.5 | own tail 8.0, VSS 7.7, VDD 7.0 |
| stage2_p | 33.5 | own tail 9.1, VSS 7.3, VDD 6.7 |
| stage2_n | 37.6 | own tail 9.0, VSS 7.6, VDD 6.8 |
| stage3_p | 43.2 | VDD 11.4, own tail 9.6, VSS 9.0 |
| stage3_n | 45.4 | VSS 10.7, own tail 9.4, VDD 6.5 |
| vbp | 53.6 | VDD 10.9, vcas 9.5, VSS 8.5 |
| vcas | 68.8 | VSS 33.4, vbp 9.5 |
| vtail | 58.6 | VSS 19.8, ring_rst 9.8 |
| ck | 3.7 | VSS 1.5 |

spice/ring.spice assumes 4 fF on each stage node and 6 fF on stage 3's. About 8 to 9 fF of each stage node is the pair's own drain columns beside its source columns (the stage's tail node) over 7.5 um fingers, which any layout of that device has. The rest is risers and tracks. Stage 3 carries the most because its outputs run back to stage 1 and on to the buffer.

Earlier cuts, all at typ and band 7, code 63:

| cut | stage nodes (fF) | extracted (MHz) | ratio |
|---|---|---|---|
| NMOS and PMOS side by side in one 421 um row, one track a net | 40 to 59 | 787.3 | 0.826 |
| halves over each other, shared tracks, tails in their stages | 32 to 53 | 818.8 | 0.859 |
| as above with the tail array | 35 to 48 | 815.5 | 0.856 |
| risers 0.3 to 0.2 um and tracks 0.8 to 1.0 um apart | 34 to 45 | 825.5 | 0.866 |
| replica pairs drawn A B B A (this cut) | 34 to 45 | 823.6 | 0.864 |

## Not done

- The stage pairs are not interleaved. inp and inn sit on either side of their cascode in the same orientation, because splitting them would add drain risers to the stage nodes. The iref_sw mirror (ref, swing, cas_sink, the sinks and amp_tail) is not one array either.
- The swing resistor stands upright (29 um) and sets the cell's depth below the channel, and the PMOS half is mostly empty NWell. A folded resistor from the kit's generator and the replica's long-channel mirrors above the channel would shorten the row.
- signoff/rakkel.toml still simulates the schematic ring. The extracted ring has not gone into the ringdac and loop benches, and the drawn ring's spec row (ring_range_high) has no bench in signoff/ring.toml yet.
- A picture can be drawn with `python3 layout/png.py build/layout/ring.gds ring.png` (KLayout's Python module), but none is in the docs.

## In signoff

`signoff/ring.toml` judges the drawn cell on its own: DRC, LVS and the extraction, and the `ring` bench (`benches/ring.py`), which runs the extracted ring on the dac and bias schematics at band 7, code 63 and prints `ring.f_high_mhz`. A whole `signoff run signoff/ring.toml` gave 823.5, 713.6 and 956.9 MHz at typ, slow and fast (25 s of CPU at slow), so `ring_range_high` misses at slow and stays in `signoff/pending` until the resize. The loop's configuration, `signoff/rakkel.toml`, still simulates the schematic ring.

