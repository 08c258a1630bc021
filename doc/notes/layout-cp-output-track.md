# Pump output on two neighbouring tracks

With the up and down switch rows moved next to each other, the channel between them carried `out` twice: once on the top track of the gates below and once on the bottom track of the drains above, 0.5 um apart. The via2 pads that join both tracks to the output's spine are 0.37 um tall, so they left 0.13 um of met2 between them, and KLayout (m2.2) and Magic (met2.2) both reported a spacing error at the spine. Where both sides of a channel reach `out`, the two now share the one track that lies between them, since no other net's stub reaches that far.
