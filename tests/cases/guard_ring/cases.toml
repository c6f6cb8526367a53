# rings around two columns of pass units, two rows unless rows says otherwise, drawn by write_ring in
# tests/test_guard_ring.py; says is the pattern that the verdict of the rule check must match

[[case]]
name = "correct"
verdict = "pass"
says = "closed n-well tie ring at VIN, gaps left 0\\.600, right 0\\.600, bottom 0\\.600, top 0\\.600 um"

[[case]]
name = "wider_ring"
width = 0.50
verdict = "pass"
says = "closed"

[[case]]
name = "gap_just_narrower"
gap = 0.59
verdict = "pass"
says = "closed"

[[case]]
name = "gap_just_wider"
gap = 0.61
verdict = "fail"
says = "gap wider"

# width at every point of the ring

[[case]]
name = "narrower_all_round"
width = 0.35
verdict = "fail"
says = "the ring is 0\\.350 um wide on the .*, narrower than the 0\\.360 um promised"

[[case]]
name = "narrowed_along_part_of_the_left"
narrowed = ["left", 0.335, 2.4]
verdict = "fail"
says = "the ring is 0\\.335 um wide on the left at \\(-0\\.935, 1\\.300\\) to \\(-0\\.600, 3\\.700\\)"

[[case]]
name = "narrowed_along_part_of_the_top"
narrowed = ["top", 0.335, 1.0]
verdict = "fail"
says = "the ring is 0\\.335 um wide on the top"

[[case]]
name = "narrowed_along_the_whole_left_side"
narrowed = ["left", 0.20, 0.0]
verdict = "fail"
says = "the ring is 0\\.200 um wide on the left"

[[case]]
name = "narrowed_along_the_whole_right_side"
narrowed = ["right", 0.20, 0.0]
verdict = "fail"
says = "the ring is 0\\.200 um wide on the right"

[[case]]
name = "outer_corner_notched_0u10"
notch = ["bottom-left", 0.10]
verdict = "pass"
says = "closed"

[[case]]
name = "outer_corner_notched_0u11"
notch = ["top-right", 0.11]
verdict = "fail"
says = "the ring is 0\\.354 um wide on the top at \\(2\\.800, 5\\.592\\) to \\(3\\.050, 5\\.858\\)"

[[case]]
name = "outer_corner_notched_0u30"
notch = ["bottom-left", 0.30]
verdict = "fail"
says = "the ring is 0\\.085 um wide"

# gap from the slot boundary, not from the pSD of the devices

[[case]]
name = "left_side_at_0u61"
gaps = { left = 0.61 }
verdict = "fail"
says = "the ring lies 0\\.610 um from the slots on the left, .* gap wider than the 0\\.600 um promised"

[[case]]
name = "left_side_at_0u635"
gaps = { left = 0.635 }
verdict = "fail"
says = "the ring lies 0\\.635 um from the slots on the left"

[[case]]
name = "right_side_at_0u61"
gaps = { right = 0.61 }
verdict = "fail"
says = "the ring lies 0\\.610 um from the slots on the right"

[[case]]
name = "right_side_at_0u635"
gaps = { right = 0.635 }
verdict = "fail"
says = "the ring lies 0\\.635 um from the slots on the right"

[[case]]
name = "top_side_at_0u61"
gaps = { top = 0.61 }
verdict = "fail"
says = "the ring lies 0\\.610 um from the slots on the top"

[[case]]
name = "sides_at_0u60_and_closer"
gaps = { left = 0.60, right = 0.60, bottom = 0.45, top = 0.50 }
verdict = "pass"
says = "closed"

[[case]]
name = "inner_edge_recessed_along_part_of_the_right"
recess = ["right", 0.10, 1.0]
verdict = "fail"
says = "the ring lies 0\\.700 um from the slots on the right"

# every join by shared area

[[case]]
name = "contact_over_the_ring"
contact = "over"
verdict = "pass"
says = "closed"

[[case]]
name = "contact_beside_the_ring"
contact = "beside"
verdict = "fail"
says = "not connected to VIN"

# metal1 abutting metal1 is one shape; meeting at a corner joins nothing

[[case]]
name = "feed_abutting_the_ring_metal"
feed = "abutting"
verdict = "pass"
says = "closed"

[[case]]
name = "feed_meeting_the_ring_metal_at_a_corner"
feed = "corner"
verdict = "fail"
says = "not connected to VIN"

[[case]]
name = "feed_apart"
feed = "apart"
verdict = "fail"
says = "not connected to VIN"

[[case]]
name = "label_inside_the_feed"
label = "inside"
verdict = "pass"
says = "closed"

[[case]]
name = "label_on_the_edge_of_the_feed"
label = "edge"
verdict = "fail"
says = "not connected to VIN"

[[case]]
name = "label_beside_the_feed"
label = "beside"
verdict = "fail"
says = "not connected to VIN"

# open rings name their opening

[[case]]
name = "opening_on_the_left"
openings = [["left", 0.4, 2.5]]
verdict = "fail"
says = "krail_passarray: the n-well tie ring is open, gap of 0\\.400 um on the left at \\(-0\\.960, 2\\.300\\) to \\(-0\\.600, 2\\.700\\)$"

[[case]]
name = "opening_on_the_top"
openings = [["top", 0.25, 0.5]]
verdict = "fail"
says = "the n-well tie ring is open, gap of 0\\.250 um on the top at \\(0\\.375, 5\\.600\\) to \\(0\\.625, 5\\.960\\)$"

[[case]]
name = "openings_on_the_right_and_bottom"
openings = [["right", 0.3, 4.0], ["bottom", 0.6, 1.1]]
verdict = "fail"
says = "gap of 0\\.600 um on the bottom at \\(0\\.800, -0\\.960\\) to \\(1\\.400, -0\\.600\\), and 1 more$"

[[case]]
name = "ring_on_gatpoly"
layer = "GatPoly"
verdict = "fail"
says = "no n-well tie ring around the slots"

[[case]]
name = "ring_out_of_the_well"
well = false
verdict = "fail"
says = "no n-well tie ring around the slots"

# devices that leave the slot boundary unknown

[[case]]
name = "one_row"
rows = 1
verdict = "fail"
says = "the pass devices fill one row, so the slot height is unknown"

[[case]]
name = "no_devices"
rows = 0
verdict = "fail"
says = "no pass devices to enclose"
