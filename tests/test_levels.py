from sorrel import levels
from sorrel.bench import ROOT


def test_committed_levels_are_the_generator_output():
    for path, make in levels.LEVELS.items():
        assert (ROOT / path).read_text() == make(), f"{path} differs from sorrel/levels.py: run make levels"


def test_logic_outputs_follow_the_wrapper_vectors():
    outputs = levels.logic_outputs()
    assert len(outputs) == 4 + 32 + 160
    assert outputs[:5] == ["dout3", "dout2", "dout1", "dout0", "cal15"]
    # trim_b[159] is up_b4 of slice 15 and trim_b[0] down_b0 of slice 0
    assert outputs[36:46] == ["up15_b4", "up15_b3", "up15_b2", "up15_b1", "up15_b0",
                              "down15_b4", "down15_b3", "down15_b2", "down15_b1", "down15_b0"]
    assert outputs[-1] == "down0_b0" and outputs[-10] == "up0_b4"
    assert levels.logic_inputs()[:5] == ["clkd", "rst_n", "pd", "cal_en", "qd15"] and levels.logic_inputs()[-1] == "qd0"


def test_every_control_reaches_its_slice_through_one_buffer_and_wire():
    text = levels.flash4_analog()
    for node in levels.control_nodes():
        assert f"\nxb{node} {node} vss vss dvdd dvdd {node}_s sky130_fd_sc_hd__buf_1\n" in text
        assert f"\ncw{node} {node}_s vss {levels.CONTROL_WIRE}\n" in text
    assert text.count("sky130_fd_sc_hd__buf_1") == 192 + 17
