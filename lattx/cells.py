"""The cells lattx builds, with their sizes."""

from lattx.primitives import transistor_row

CELLS = {
    "hv_nmos_row_2": (transistor_row.generate,
                      {"device": "sg13_hv_nmos", "fingers": 2, "finger_width": 2.0,
                       "length": 0.45}),
    "hv_nmos_row_16": (transistor_row.generate,
                       {"device": "sg13_hv_nmos", "fingers": 16, "finger_width": 2.0,
                        "length": 0.45}),
    "hv_pmos_row_2": (transistor_row.generate,
                      {"device": "sg13_hv_pmos", "fingers": 2, "finger_width": 2.0,
                       "length": 0.45}),
    "hv_pmos_row_16": (transistor_row.generate,
                       {"device": "sg13_hv_pmos", "fingers": 16, "finger_width": 2.0,
                        "length": 0.45}),
}
