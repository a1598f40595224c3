# Limiter offset and the quad's duty cycle

With limiter stage 1 cut to one Nx=1 device a side (see the note on the LO phase error under mismatch), one mismatch sample of the chain bench at typical gave 31.6 dBc of sideband suppression, below the 33 dBc row, while its LO phase error at the limiter outputs was only 0.42 degree. Runs of that sample with the Q baseband off and then the I baseband off showed the two mixers' gains 4.9 % apart with equal Gm drive. The I limiter's output carried 70 mV of DC offset, the stage 1 Vbe offset multiplied by the gain of stage 1 and passed to stage 2 through the DC coupling, so the I quad switched with a 59.5 % duty cycle. The fundamental of the switching function falls as sin(pi d), 4.5 % at that duty cycle. An LO amplitude 0.4 dB apart between I and Q, by contrast, moved the gain by only 0.4 %.

Stage 2 is now AC-coupled through 1 pF and biased at 2.20 V from the input divider through 20 kohm, an 8 MHz corner (the input has had a 25 MHz corner since; note on the coupling corners). A 5 kohm feed first tried there gave 1.04 degree of phase error at 0.3 GHz and 0 dBm at the fast corner, against 0.45 degree with 20 kohm, since the steeper high-pass turned the small I/Q amplitude difference at the bottom of the low band into phase.

Table 1 gives the chain bench's sideband suppression at typical with every device in mismatch, seeds 301 to 316, run on 2026-12-22 with the mixer of commit a78b3f6.

| Limiter | Power mean | Worst |
|---|---|---|
| stage 1 one device a side, stage 2 DC-coupled | 41.8 dBc | 31.6 dBc |
| stage 1 one device a side, stage 2 AC-coupled, 20 kohm feeds | 50.7 dBc | 43.2 dBc |

The sample of 31.6 dBc read 31.7 dBc with a 60 ns settle as well, so it was not a settling effect.

Stage 1 now has two Nx=1 devices a side, which halves its offset against one device. A third, DC-coupled stage once followed stage 2 and has been removed: stage 2, AC-coupled behind emitter followers with eight Nx=1 devices a side, drives the quads directly (note on the LO phase error under mismatch). Only stage 2's own offset, of eight devices a side, reaches the quads now, through stage 2's gain of about four.
