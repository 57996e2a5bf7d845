# Top plates of the cmims are not where the MIM is

The first DRC of the bias region gave TM1.b and MIM.e errors at every TopMetal1 join and drop tab of its cmims. The cmim PCell does not draw its TopMetal1 plate at one margin around the MIM. The plate lies 0.03 to 0.05 um outside the MIM for 51.6, 56.6 and 73 um devices and 0.08 to 0.55 um inside it for 11.5, 14.1, 26, 28.3, 57.7, 63.2 and 7.4 um ones, so boxes drawn from the MIM's edges left notches of 0.01 to 0.5 um and TopMetal1 edges on the MIM's edge. `Drawing.cap` now returns the plate it placed, and every join and tab is drawn from that plate and reaches 1 um into it. The ten 73 um filter cmims, whose plates are 0.52 um apart, get one TopMetal1 plate over the whole grid, because a join along each gap left a notch where four devices meet.
