Design notes on the feedback counter and its prescaler
======================================================

The first counter gave every period one ckp period too long (8 for n = 7 at tt
in the fbdiv_count testbench). The clear that holds the counter at 13 was ended
by a NOR decode of the ripple timer that also sets the reload length. When the
timer stepped from one to two, bit 0 fell before bit 1 rose, so the decode read
zero for about 250 ps and cleared the counter a second time. The clear now ends
on a flip-flop of its own (started), which sets on the first ckp edge of reload.
The timer still reaches the clear through its all-ones decode for the 16-period
cap, which cannot glitch, because the ripple of an up counter only passes
through lower values.

In the first prescaler the loaded ckp output came through the transmission gate
path and the light ckpb output through two inverters, and ckpb switched 33 ps
ahead of ckp at tt and 52 ps ahead at slow (div2_tran). The paths were swapped,
so ckp is now driven through two inverters with a wider first stage, and ckpb
falls within 5 ps of the rising ckp edge at tt, slow and fast.
