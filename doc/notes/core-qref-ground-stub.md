# Stage 2's Qref ground stub on a supply via

After stage 2's cascodes moved over its four inner input cells, a cascode-base rise at x 286.15 came down on the Metal5 stub that takes the Qref emitters up to the ground sheet. Moving the stub to the left of the pair shorted vcc to vss, which the layout script's probe found: the stub then covered the Metal5 pad of Rd2's vcc via stack at x 275.7. The stub stays on the right of the pair and is now 2 um wide (x 281.55 to 283.55), which clears the rise's Metal5 pad by 1.9 um.
