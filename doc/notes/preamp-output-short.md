# Preamp outputs shorted at the load turn

After the pair's output tracks were reordered (outp nearest the row, outn outermost), `signoff extract signoff/preamp.toml preamp` reported the ports outp and outn shorted. The outermost output track ran 0.04 um under the met2 pad of the via where the outp load line turns from met2 to its met1 spine, 1.0 um below the first load strip.

Fix: the turn is 0.6 um below the first load strip, one track pitch above the pair's outermost track.
