# In a block this small the H-tree's levels are shorter than CTS_BUF_DISTANCE
# and collapse onto the root buffer (fanout 16 against the limit of 8), so
# every branching point gets its own buffer.
set_cts_config -branching_point_buffers_distance 10
