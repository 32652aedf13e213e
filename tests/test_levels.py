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


def test_every_logic_input_and_output_passes_its_own_delay_stage():
    text = levels.flash4()
    for node in levels.logic_inputs():
        assert f"\nadelay_{node} logic_a_{node} logic_{node} delay_{node}\n" in text
    for node in levels.logic_outputs():
        assert f"\nadelay_{node} logic_{node} logic_d_{node} delay_{node}\n" in text
    assert text.count(" d_buffer(") == 20 + 196
    assert "\n.model delay_up0_b4 d_buffer(rise_delay={bd_up0_b4_r} fall_delay={bd_up0_b4_f})\n" in text


def test_delay_parameters_follow_the_ports_of_flash_logic():
    from sorrel import top

    ports = levels.bridge_ports()
    assert len(set(ports.values())) == len(ports) == 216
    assert ports["clkd"] == "clk" and ports["qd3"] == "q[3]" and ports["dout0"] == "dout[0]"
    assert ports["up15_b4"] == "trim_b[159]" and ports["down0_b0"] == "trim_b[0]" and ports["up0_b4"] == "trim_b[9]"
    delays = {port: (0.001 * (index + 1), 0.002 * (index + 1)) for index, port in enumerate(ports.values())}
    lines = top.delay_parameters(delays)
    assert len(lines) == 216
    # inputs keep their own edges
    index = list(ports.values()).index("q[3]") + 1
    assert f".param bd_qd3_r={0.001 * index:.4f}n bd_qd3_f={0.002 * index:.4f}n" in lines


def test_each_output_group_switches_at_its_latest_delay():
    from sorrel import top

    ports = levels.bridge_ports()
    delays = {port: (0.5, 0.4) for port in ports.values()}
    delays["dout[2]"] = (0.3, 0.9)
    delays["nbr[7]"] = (2.1, 1.2)
    delays["cal[1]"] = (1.7, 2.6)
    delays["trim_b[9]"] = (3.9, 4.4)
    delays["q[5]"] = (1.1, 1.3)
    lines = set(top.delay_parameters(delays))
    assert ".param bd_dout0_r=0.9000n bd_dout0_f=0.9000n" in lines
    assert ".param bd_nbr0_r=2.6000n bd_nbr0_f=2.6000n" in lines and ".param bd_cal15_r=2.6000n bd_cal15_f=2.6000n" in lines
    assert ".param bd_down15_b0_r=4.4000n bd_down15_b0_f=4.4000n" in lines
    assert ".param bd_qd5_r=1.1000n bd_qd5_f=1.3000n" in lines and ".param bd_qd4_r=0.5000n bd_qd4_f=0.4000n" in lines
    assert ".param bd_clkd_r=0.5000n bd_clkd_f=0.4000n" in lines
