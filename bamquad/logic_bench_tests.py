"""cocotb cases of the logic bench: the RTL in Icarus closed around the plant, one test a case
of bamquad.logic_cases, each judged by that case's own check."""
import cocotb
from cocotb.triggers import Timer

from bamquad import logic_cases

CASES = {case.name: case for case in logic_cases.cases()}
PORTS = ("preset_coarse", "preset_fine", "preset_integral", "preset_tail", "preset_dither_gain", "cal_nq",
         "set_quadrant", "set_count", "gain_p", "gain_i")


def read(dut):
    """The outputs after an edge; an unknown bit fails the case."""
    values = {}
    for name in logic_cases.Run.FIELDS:
        signal = getattr(dut, name).value
        if not signal.is_resolvable:
            raise AssertionError(f"output {name} is unknown: {signal}")
        values[name] = int(signal)
    return values


async def edge(dut, bus, div_edges, sample):
    """One reference cycle as the logic's Icarus bench drives it: div_out's edges and the bus
    before the rising edge, the TDC sample 2 ns after it, the outputs 1 ns later."""
    for _ in range(div_edges):
        dut.div_out.value = 1
        await Timer(200, "ps")
        dut.div_out.value = 0
        await Timer(200, "ps")
    await Timer(3000 - 400 * div_edges, "ps")
    dut.rst_n.value = bus["rst_n"]
    dut.preset_load.value = bus["preset_load"]
    dut.reg_we.value = bus["reg_we"]
    dut.reg_addr.value = bus["reg_addr"]
    dut.reg_wdata.value = bus["reg_wdata"]
    await Timer(2, "ns")
    dut.clk_ref.value = 1
    await Timer(2, "ns")
    dut.tdc_quad.value, dut.tdc_vern.value = sample
    await Timer(1, "ns")
    outputs = read(dut)
    await Timer(2, "ns")
    dut.clk_ref.value = 0
    return outputs


@cocotb.test()
@cocotb.parametrize(name=list(CASES))
async def logic_case(dut, name):
    case = CASES[name]
    run = logic_cases.Run(case)
    for port in PORTS:
        getattr(dut, port).value = getattr(case.settings, port)
    dut.clk_ref.value = 0
    dut.div_out.value = 0
    dut.tdc_quad.value = 0
    dut.tdc_vern.value = 0
    outputs = await edge(dut, dict(rst_n=0, preset_load=0, reg_we=0, reg_addr=0, reg_wdata=0), 0, (0, 0))
    run.take(outputs, 0, initial=True)
    while not run.done:
        bus, div_edges, sample = run.inputs()
        outputs = await edge(dut, bus, div_edges, sample)
        run.take(outputs, dut.unwrap.error.value.to_signed())
    failures = run.failures()
    assert not failures, f"{name}: " + "; ".join(failures)
