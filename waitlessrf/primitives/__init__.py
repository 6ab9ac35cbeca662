from . import guard_ring, mos_mirror, hbt_array, hbt_pair, res_array, cap_array, spiral, abutment

BUILDERS = {
    "guard_ring": guard_ring,
    "mos_mirror": mos_mirror,
    "hbt_array": hbt_array,
    "hbt_pair": hbt_pair,
    "res_array": res_array,
    "cap_array": cap_array,
    "spiral": spiral,
    "abutment": abutment,
}
