# Window ends over temperature and res corner

On ladder and string alone, tap[0] lay 0.88 mV low at ss_cold and 2.33 mV low at the crossing ss, -40 C, res low, and 1.85 mV high at ff, 80 C, res high. With the filter divider (about -0.6 mV at code 0) and the buffer's offset, code 0 would have missed the 2.5 mV function limit at the cold crossing.

Cause: the string unit (5.73 um x 3.1 um) has 24 % of its resistance in its contact head, which in the kit's model has no temperature coefficient and does not follow the res corner. The ladder's long segments (2.85 um x 418 um) had 0.2 %, so the ladder and the string drifted apart.

Fix: the ladder is built from segments of the unit's length, 2.85 um x 3.1 um, 1,536 below the string and 410 above, each about two units. Head and body then share out as in the unit to within half a percent of the head's share, and on ladder and string alone tap[0] stays within -0.58 mV to +0.09 mV and tap[1024] within -0.22 mV to -0.04 mV over the three corners and those two crossings. Segments of the unit's own width would track exactly but take four times the area.
