# Random jitter at tap 16

The random jitter row is an estimate, not a noise simulation. ngspice has no periodic noise analysis, and its devices make no noise in a transient, so no run of ours can show random jitter directly, and the jitter of a noiseless transient is never quoted as such. We build the figure from two things ngspice does simulate: how much a small charge on a node moves the tap 16 edge (the impulse sensitivity function, ISF), and how much noise current the devices put on that node at the bias points they pass through in a cycle (`.noise`). The sampled loop model then shapes each source on its way to tap 16, and we integrate from 1 to 800 MHz against a noiseless reference. The model bench does all of it at 1.6 GHz in the band and VC where the loop locks, and prints `rj_rms_ps` with one figure per source group.

## Impulse sensitivity

`benches/noise_isf.sp` is the model bench's line section: the input buffer driven through 200 Ω and 3 fF with 20 ps edges, the dummy cell, three cells and the next cell, each tap loaded by its phase buffer (with the fitted flop-pin capacitor) and its detector buffer, the bias and the VCP replica. Band and VC are set to the lock point at 1.6 GHz that lies nearest VMID. Current pulses of 1 ps with 1 ps edges put a known charge on a node, and the shift of a later rising edge gives Γ = Δt/Δq.

Four blocks share each kicked cycle, because each is read at its own edge:

| Block | Inner node, output | Edge read | Γ from |
|---|---|---|---|
| input buffer | `xinbuf.mid`, `ck` | t1 | Δt1 |
| delay cell (cell 2) | `x2.x`, `t2` | t3 | Δt3 − Δt1 |
| phase buffer (tap 3) | `xp3.mid`, `p3` | p3 | Δp3 − Δt3 |
| detector buffer (tap 1) | `xq1.mid`, `q1` | q1 | Δq1 − Δt1 |

Each node gets 32 kicks, one every third cycle and each a step later through its block's rising-path window. The inner nodes are kicked in one cycle, the outputs in the next, and the third cycle stays clean. The window opens 10 ps (40 ps for the cell) before the block's input crosses 10 % and closes 10 ps after its output reaches 90 %. It follows the edge that becomes tap 16's rising edge. The inner node falls and the output rises on that edge, so Γ is positive on the inner node and negative on the output.

The line section is still settling after eight cycles. Its edges drift by a few hundredths of a picosecond a cycle, which over a hundred cycles would swamp the kicks. Each kicked edge is therefore compared with the straight line through the clean cycles on either side. The bench prints how far a clean edge lies off the line of its neighbours (0.013 ps at ss), against peak kick responses of 0.25 to 1.7 ps.

Kicks are 0.02 to 0.08 fC, larger on the heavily loaded outputs. The transient runs at a 3 ps step limit, 200 steps a cycle. At ss, halving every kick moved rj_rms_ps from 1.122 to 1.167 ps, a 2 ps step gave 1.108 ps, and 24 kicks a node instead of 32 gave 1.121 ps. We read that spread, about 4 %, as the precision of the method's numerics. Halving reads high because the floor weighs twice as much against smaller responses.

## Device noise

`benches/noise_op.sp` holds each block at every kick time of its window, with one copy of the block for each of its two nodes. The block's input sits on a source at the transient's voltage. The node being read is held at its transient voltage through a 1 H choke, which fixes the DC point (so the devices carry the slewing current they carry in the transient) and is open at the noise frequencies. The block's other node is held by a source. A choked inner node would pass its own noise on to the output through the second stage's gain, and in the transient that is the inner node's own timing error, already counted through its ISF. A current source with `ac 1` on the node is the `.noise` input, so `inoise_spectrum` is the node's noise current (thermal and flicker, from BSIM-CMG) from 1 MHz to 10 GHz. VC, VCP, VBN, VBP and the band bits are noiseless sources at the lock point, so each block shows its own devices alone. The noise current of a cell's starving devices reaches the switching node through the switching device, so it is counted on that node.

The deck sets `rshunt=1e9`. Without it the operating point at a few held points came out false, with an internal node at −14 kV at ff, and ngspice went on without a message. Every point is also checked on its supply and input currents, and a point outside them fails the bench. Note that ngspice leaves the spectrum in the plot before the integrated one, so the deck steps back with `setplot previous` before writing it.

Each spectrum is split into a white floor (the mean above 1 GHz) and a flicker term F/f taken from the first decade.

## From node noise to tap 16

For a node with Γ(τ) and noise current S(τ, f) = W(τ) + F(τ)/f (one-sided, A²/Hz), the time error added to each edge has the one-sided PSD

```
S_edge(f) = T ∫ Γ(τ)² W(τ) dτ  +  ( ∫ Γ(τ) √F(τ) dτ )² / f        (s²/Hz, 0 < f < 1/2T)
```

White noise is independent from edge to edge, with variance ½∫Γ²W dτ spread flat to half the clock rate. Flicker noise is slow against the period, so the edge sees it through the signed integral of Γ. Lumping a node's devices into one flicker source is an approximation, and where Γ keeps one sign it can only over-state the term. The two nodes of a block are added as independent sources, and so are separate instances.

The loop is the sampled first-order loop of the loop model (Loop model, Equations), with a = Icp·T·s/C_LF at the lock point. With z = e^(j2πfT):

| Source | Instances | Path to tap 16 | H(z) |
|---|---|---|---|
| delay cells | 16 | high-passed | (1 − z⁻¹) / (1 − (1 − a) z⁻¹) |
| input buffer and dummy cell | 1 + 1 | ahead of tap 0 | (z(1 + a) − 1) / (z − 1 + a) |
| detector buffers (tap 0, tap 16) | 2 | low-passed onto the line | a / (z − 1 + a) |
| phase buffer (tap 16) | 1 | straight to the output | 1 |

An error ahead of tap 0 moves tap 0 and tap 16 together. The PFD compares tap 16 with the next tap 0 edge, so the loop sees only the change from one period to the next. Its H is 1 at low offsets and (2 + a)/(2 − a) at 800 MHz, 1.08 at ss, so this noise reaches tap 16 almost unfiltered. The tap 16 PSD is the sum of count · |H|² · S_edge over the sources, and each rms is the square root of its integral from 1 to 800 MHz. The equations are in `ishphaselock/noise.py` with their tests in `tests/test_noise.py`.

## Results

From `signoff sim signoff/dll.toml model --corner C --out build/signoff/...` on this tree (schematic ISFs and `.noise`, combined in the model). ss ran beside tt and ff beside the plot run, each on one thread, with other workers' runs on the machine.

| Figure | ss (0.665 V, 105 C) | tt (0.70 V, 25 C) | ff (0.735 V, 0 C) |
|---|---|---|---|
| lock point at 1.6 GHz (band, VC, a) | 0, 0.343 V, 0.082 | 2, 0.352 V, 0.127 | 4, 0.363 V, 0.180 |
| ISF peak, cell / input buffer / phase / detector buffer (ps/fC) | 21.7 / 12.6 / 20.7 / 43.3 | 15.2 / 10.6 / 14.1 / 28.5 | 9.7 / 15.0 / 12.4 / 32.3 |
| rj_cells_ps | 1.067 | 0.784 | 0.606 |
| rj_inbuf_ps (input buffer and dummy cell) | 0.303 | 0.245 | 0.225 |
| rj_phase_buffer_ps | 0.158 | 0.110 | 0.105 |
| rj_detector_buffers_ps | 0.063 | 0.052 | 0.077 |
| rj_rms_ps (limit 3 at ss, stretch 2) | 1.122 | 0.831 | 0.660 |
| noise part of the bench, `noise_run_s` (s) | 90.3 | 96.9 | 94.3 |
| whole bench, wall (s) | 530 | 477 | 441 |

The row is judged at ss, where the estimate is 1.12 ps against 3 ps, and it is also under the 2 ps stretch.

The cells dominate. Each adds about 0.26 ps rms to every edge at ss (0.19 ps at tt), because its starved edges are slow (the output takes about 70 ps from 10 to 90 % at ss) and the noise current integrates over the whole swing. The loop removes cell noise only below its bandwidth (22 MHz at this point), a small part of a band that reaches 800 MHz, so 16 cells give 1.07 ps. The design's jitter budget gives 1.5 ps to the cells, 0.8 ps to the input buffer and dummy, and 0.8 ps to the pump, bias and filter, 1.9 ps in all. Cells and input path both come in under their shares, and the phase and detector buffers add little. Flicker noise hardly shows: it lifts the phase buffer's density by about 6 % at 1 MHz and the others by less.

![Phase noise at tap 16 by source, ss](phase_noise_ss.png)

The plot is drawn by `make noise-plot`, which runs `benches/model.py --corner ss --noise-only` (the blocks at 105 °C alone, then the same estimate, 1.122 ps as above, 85 s for the noise part and 249 s in all) and `benches/plot_noise.py` on the record it writes. Cell noise is high-passed below about 22 MHz, and the detector buffers' noise is low-passed above it.

## What the estimate leaves out

- The pump, the bias generator, the VCP replica and C_LF. Their noise moves every cell together, and the jitter budget gives it 0.8 ps. With that budget added in quadrature the sum would be about 1.4 ps at ss.
- Correlation between cells through shared supplies and bias lines, and supply noise, which the ripple bench covers.
- Noise outside each window. Γ falls to the floor at the late end of every window, but the cell's inner node still reads about 1.7 ps/fC, a tenth of its peak, 40 ps before its input moves. Past the window we take Γ as zero.
- Cyclostationary effects beyond the quasi-static one. Each kick time uses the DC point of the transient's voltages, with the starving devices' source nodes free to settle.
