"""Known-answer tests of the Napix model, its bench and the netlist readers."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import frames  # noqa: E402
import linearity  # noqa: E402
import napix_bench  # noqa: E402
import napix_measure as measure  # noqa: E402
import napix_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
GARBLED = ["netlist_cut_short.spice", "netlist_missing_steer.spice", "netlist_bias_ports.spice"]

# Square-law pixel k v|v| on a 50 fF node at EXP 20: 1 nA gives 20 mV, 16 nA gives 320 mV.
# k is set so that 64 pixels at 1 nA sum to 10.5 LSB of a 2 uA de-integration current.
K = 10.5 * 2e-6 / 64 / (64 * 0.02 ** 2)
EXPOSURE = 20


def square_law(scale=K, **changes):
    drops = np.linspace(-0.05, 0.7, 151)
    settings = dict(drops=tuple(drops), currents=tuple(scale * drops * np.abs(drops)), reset_current=0.0,
                    capacitance=50e-15, pedestal=0.0, i_deint=2e-6, offset_lsb=0.0, delay=0.25 * model.CLOCK)
    settings.update(changes)
    return model.Napix(**settings)


def spot(pixels, level):
    return np.array([level if pixel in pixels else 0.0 for pixel in range(model.PIXELS)])


UNIFORM = np.full(model.PIXELS, 1e-9)
FOCUSED = spot(frames.CENTRE, 16e-9)


def codes(napix):
    return napix.frame_code(UNIFORM, EXPOSURE), napix.frame_code(FOCUSED, EXPOSURE)


# pixel and sense node

def test_drop_of_a_linear_node():
    assert square_law().drop(1e-9, EXPOSURE) == pytest.approx(0.02, rel=1e-9)


def test_pedestal_lowers_the_drop():
    assert square_law(pedestal=0.005).drop(1e-9, EXPOSURE) == pytest.approx(0.015, rel=1e-9)


def test_drop_of_a_node_that_grows_with_the_drop():
    napix = square_law(capacitance_slope=20e-15)
    signal = napix.drop(16e-9, EXPOSURE)
    assert 50e-15 * signal + 20e-15 * signal ** 2 / 2 == pytest.approx(16e-9 * EXPOSURE * model.CLOCK, rel=1e-9)
    assert signal < 0.32


def test_sum_current_known_answer():
    napix = square_law(reset_current=5e-9)
    assert napix.sum_current(UNIFORM, EXPOSURE) == pytest.approx(10.5 * 2e-6 / 64 + 5e-9, rel=1e-6)
    assert napix.sum_current(FOCUSED, EXPOSURE) == pytest.approx(4 * K * 0.32 ** 2 + 5e-9, rel=1e-6)


def test_drop_outside_the_fit_fails():
    with pytest.raises(model.ModelError, match="outside"):
        square_law().pixel_current(0.8)


def test_falling_transfer_fails():
    drops = np.linspace(0, 0.7, 50)
    with pytest.raises(model.ModelError, match="fall"):
        square_law(drops=tuple(drops), currents=tuple(-drops))


# codes and ratio

def test_codes_and_ratio_of_a_square_law_pixel():
    # 10.5 + 0.25 and 168 + 0.25 clocks to CMP, so codes 10 and 168
    uniform, focused = codes(square_law())
    assert (uniform, focused) == (10, 168)
    assert model.ratio([(64, uniform), (4, focused)]) == pytest.approx(16.8)


def test_twice_the_coefficient_doubles_the_uniform_code():
    uniform, focused = codes(square_law(scale=2 * K))
    assert uniform == 21
    assert focused == 255


def test_offset_sign():
    assert codes(square_law(offset_lsb=0.5))[0] == 11
    assert codes(square_law(offset_lsb=-0.5))[0] == 10
    assert codes(square_law(offset_lsb=-0.8))[0] == 9


def test_latency_and_clamps():
    napix = square_law(delay=0.0)
    lsb = napix.lsb_current
    assert napix.code(5.5 * lsb) == 5
    assert napix.code(-3 * lsb) == 0
    assert napix.code(0.5 * lsb) == 0
    assert napix.code(1.5 * lsb) == 1
    assert napix.code(300 * lsb) == 255
    assert model.dataclasses.replace(square_law(), latency=2, delay=0.0).code(5.5 * lsb) == 6


@pytest.mark.parametrize("records", [[(64, 10), (4, 168)], [(4, 168), (64, 10)]])
def test_ratio_in_both_spot_orders(records):
    assert model.ratio(records) == pytest.approx(16.8)
    assert model.ratio_error_pct(records, [(64, 10), (4, 160)]) == pytest.approx(5.0)
    assert model.ratio_error_pct([(64, 10), (4, 160)], records) == pytest.approx(100 * (1 - 16 / 16.8))


def test_spot_codes_in_both_run_orders():
    napix = square_law()
    runs = {"lit64": (EXPOSURE, [1.0] * model.PIXELS), "lit4": (EXPOSURE, list(FOCUSED * 1e9))}
    forward = bench.spot_codes(napix, runs)
    backward = bench.spot_codes(napix, dict(reversed(list(runs.items()))))
    assert forward == backward == {"lit64": 10, "lit4": 168}


@pytest.mark.parametrize("records", [[(64, 10)], [(64, 10), (4, 100), (4, 120)], [(64, 0), (4, 100)], [(16, 10), (4, 100)]])
def test_ratio_of_wrong_records_fails(records):
    with pytest.raises(model.ModelError):
        model.ratio(records)


# linearity

def test_inl_is_the_converter_shift():
    # centre of code k at k + 0.5 - 0.25 LSB
    codes_, inl, dnl = square_law().linearity()
    assert len(codes_) == 254
    assert np.max(np.abs(inl)) == pytest.approx(0.25)
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset, inl", [(0.5, -0.25), (-0.5, 0.75)])
def test_inl_follows_the_offset_sign(offset, inl):
    assert square_law(offset_lsb=offset).linearity()[1][0] == pytest.approx(inl)


def test_inl_does_not_depend_on_the_deintegration_current():
    assert square_law(i_deint=4e-6).linearity()[1][100] == pytest.approx(0.25)


# block-run readers

def transfer_table(scale=1e-5, pedestal_sink=2.5e-7):
    drops = [-0.03 + 0.005 * step for step in range(147)]
    lines = ["v-sweep i(vpsla) i(vpped) i(vpdeint) v(vrst) v(vcm)"]
    lines += [f"{drop:.6e} {2.52e-7 + 64 * scale * drop * abs(drop):.6e} {pedestal_sink} 2.125e-06 2.72 1.98" for drop in drops]
    return measure.table("\n".join(lines))


def test_transfer_known_answer():
    result = bench.transfer_figures(transfer_table())
    index = int(np.argmin(np.abs(result["drops"] - 0.6)))
    assert result["currents"][index] == pytest.approx(1e-5 * 0.36, rel=1e-4)
    assert result["array_reset"] - result["i_pedestal"] == pytest.approx(2e-9, rel=1e-3)
    assert result["i_deint"] == pytest.approx(2.125e-6)


def test_transfer_missing_column_fails():
    columns = transfer_table()
    del columns["i(vpped)"]
    with pytest.raises(measure.MeasureError, match="vpped"):
        bench.transfer_figures(columns)


def test_transfer_short_sweep_fails():
    columns = {name: values[:100] for name, values in transfer_table().items()}
    with pytest.raises(measure.MeasureError, match="0.7 V"):
        bench.transfer_figures(columns)


def test_transfer_cut_table_fails():
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.table((CASES / "model_transfer_cut_short.txt").read_text())


def sense_log(pedestal_mv=0.1, farads=72e-15, step_mv=0.0, share=0.0, reset_mv=0.0):
    """Drops of every pixel on a linear node, with a pedestal that grows by step_mv from place to place
    and a share of each in-tile neighbour's signal."""
    signals = np.array([bench.SENSE_LEVELS.get(pixel, 0.0) * 1e-9 * bench.EXPOSURE * model.CLOCK / farads
                        for pixel in range(model.PIXELS)])
    signals = signals + share * model.NEIGHBOURS @ signals
    lines = []
    for pixel in range(model.PIXELS):
        pedestal = (pedestal_mv + step_mv * bench.place(pixel)[1]) * 1e-3
        lines.append(f"drop{pixel}_mv = {(signals[pixel] - pedestal) * 1e3:.6f}")
        lines.append(f"sreset{pixel}             =  {2.72 - reset_mv * 1e-3:.6e}")
    return measure.figures("\n".join(lines))


def test_places_of_the_array():
    assert [bench.place(pixel) for pixel in (0, 4, 27, 28, 35, 36, 63)] == [
        (0, 0), (1, 0), (0, 15), (1, 12), (2, 3), (3, 0), (3, 15)]


def test_sense_and_capacitance_known_answer():
    result = bench.sense_figures(sense_log())
    assert result["pedestals"] == pytest.approx(np.full(64, 1e-4), rel=1e-3)
    first, slope = bench.capacitance(result["lit"])
    assert first == pytest.approx(72e-15, rel=1e-4)
    assert abs(slope) < 1e-17


@pytest.mark.parametrize("share", [0.004, -0.004])
def test_neighbour_coupling_known_answer(share):
    result = bench.sense_figures(sense_log(share=share))
    signal = 1e-9 * bench.EXPOSURE * model.CLOCK / 72e-15
    assert bench.coupling(result["uniform"], result["pedestals"], signal) == pytest.approx(share, rel=1e-3)


def test_coupling_moves_only_the_neighbours_of_a_lit_pixel():
    napix = square_law(coupling=0.01)
    drops = napix.drop(spot((9,), 16e-9), EXPOSURE)
    assert drops[9] == pytest.approx(0.32)
    assert [drops[pixel] for pixel in (1, 8, 10, 17)] == pytest.approx([0.0032] * 4)
    assert drops[0] == 0 and drops[18] == 0
    # pixel 3 and pixel 4 sit in different tiles
    assert napix.drop(spot((3,), 16e-9), EXPOSURE)[4] == 0


def test_lit_pixels_take_the_pedestal_of_their_place():
    result = bench.sense_figures(sense_log(pedestal_mv=0.5, step_mv=0.1))
    for pixel in bench.ISOLATED_LEVELS:
        assert result["pedestals"][pixel] == pytest.approx((0.5 + 0.1 * bench.place(pixel)[1]) * 1e-3, rel=1e-3)
    assert bench.capacitance(result["lit"])[0] == pytest.approx(72e-15, rel=1e-4)


@pytest.mark.parametrize("pedestal_mv", [1.0, -1.0])
def test_pedestal_sign(pedestal_mv):
    assert np.mean(bench.sense_figures(sense_log(pedestal_mv))["pedestals"]) == pytest.approx(pedestal_mv * 1e-3, rel=1e-3)


def test_pedestal_of_each_pixel_lowers_its_drop():
    pedestals = tuple(0.005 if pixel % 2 else 0.0 for pixel in range(model.PIXELS))
    drops = square_law(pedestal=pedestals).drop(np.full(model.PIXELS, 1e-9), EXPOSURE)
    assert drops[0] == pytest.approx(0.02) and drops[1] == pytest.approx(0.015)


def test_pedestal_of_the_wrong_length_fails():
    with pytest.raises(model.ModelError, match="pedestal"):
        square_law(pedestal=(0.0, 0.001))


@pytest.mark.parametrize("name", ["model_sense_missing.log", "model_sense_garbled.log"])
def test_garbled_sense_log_fails(name):
    with pytest.raises(measure.MeasureError):
        bench.sense_figures(measure.figures((CASES / name).read_text()))


def test_mismatch_known_answer():
    currents = 1e-6 * (1 + 0.02 * np.array([1, -1] * 8))
    columns = {f"i(vpsla{tile})": [2.5e-7, 2.5e-7 + current] for tile, current in enumerate(currents)}
    assert bench.mismatch_figure(columns) == pytest.approx(0.02 * np.sqrt(16 / 15), rel=1e-6)


def test_mismatch_missing_tile_fails():
    columns = {f"i(vpsla{tile})": [0.0, 1e-6] for tile in range(15)}
    with pytest.raises(measure.MeasureError, match="tile 15"):
        bench.mismatch_figure(columns)


def test_mismatch_header_swaps_the_mos_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.option seed=1 method=gear\n")
    text = bench.mismatch_header(header, tmp_path, seed=5).read_text()
    assert ".lib /kit/cornerMOShv.lib mos_ss_mismatch" in text
    assert "res_wcs\n" in text and "seed=1" not in text and text.endswith(".option seed=5\n")


def test_mismatch_header_without_mos_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerRES.lib res_typ\n")
    with pytest.raises(measure.MeasureError, match="MOS"):
        bench.mismatch_header(header, tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not written"):
        bench.read(tmp_path / "transfer.txt")


@pytest.mark.parametrize("reset_mv", [0.4, -0.4])
def test_reset_droop_known_answer(reset_mv):
    # the transfer table's VRST is 2.72 V, and the sense run's reset level sits reset_mv below it
    napix = bench.fit(bench.transfer_figures(transfer_table()), bench.sense_figures(sense_log(reset_mv=reset_mv)),
                      0.0, 1e-6)
    total = sum(bench.SENSE_LEVELS.values()) * 1e-9
    assert napix.reset_droop == pytest.approx(reset_mv * 1e-3 / total, rel=1e-4)
    assert napix.drop(np.full(model.PIXELS, 1e-9), bench.EXPOSURE)[0] - napix.drop(1e-9, bench.EXPOSURE)[0] == pytest.approx(
        reset_mv * 1e-3 * 64e-9 / total + 2 * napix.coupling * float(napix.signal(1e-9, bench.EXPOSURE)), rel=1e-4)


def test_fit_delay_is_what_the_conversion_leaves():
    transfer = bench.transfer_figures(transfer_table())
    sense = bench.sense_figures(sense_log())
    ramp = 64 * bench.CONVERTER_LINE / bench.CONVERTER_DEINT
    napix = bench.fit(transfer, sense, -0.2, (ramp + 1.0) * model.CLOCK)
    assert napix.delay == pytest.approx(1.2 * model.CLOCK)
    assert napix.reset_current == pytest.approx(2e-9, rel=1e-3)


# netlists

@pytest.mark.parametrize("name, node", [("netlist_tile_flat.spice", "xt2.xp5_s"), ("netlist_tile_pixels.spice", "xt2.xp5.s")])
def test_storage_nodes_of_extracted_and_schematic_tiles(name, node):
    assert napix_bench.storage_node(CASES / name, "xt2", 5) == node


def test_tile_without_storage_nodes_fails():
    with pytest.raises(measure.MeasureError, match="xp0_s"):
        napix_bench.storage_node(CASES / "netlist_known.spice", "xtile", 0)


def test_known_netlist_is_read():
    cells = napix_bench.netlist_cells(CASES / "netlist_known.spice")
    assert len(cells["napix_tile"]) == 22 and len(cells["napix_bias"]) == 10


@pytest.mark.parametrize("name, message", list(zip(GARBLED, ["ends inside", "no subcircuit napix_steer", "9 ports"])))
def test_garbled_netlist_fails(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        napix_bench.netlist_cells(CASES / name)


def test_missing_netlist_fails():
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        napix_bench.netlist_cells(CASES / "no_such_netlist.spice")


def test_unopened_ends_fails():
    with pytest.raises(measure.MeasureError, match="closes no"):
        napix_bench.subcircuits(".ends napix_tile\n")


@pytest.mark.parametrize("name", GARBLED)
def test_template_refuses_garbled_netlist(name):
    with pytest.raises(measure.MeasureError):
        napix_bench.template("frame.sp", "header.spice", str(CASES / name))


@pytest.mark.parametrize("name", GARBLED)
def test_linearity_refuses_garbled_netlist(name, tmp_path):
    with pytest.raises(measure.MeasureError):
        linearity.array_current(tmp_path, "header.spice", str(CASES / name), ROOT, 20, 1.0)


@pytest.mark.parametrize("name", GARBLED)
def test_model_bench_refuses_garbled_netlist(name, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / name))
    assert bench.main() == 1
    assert "Error: model bench failed" in capsys.readouterr().out
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("name", GARBLED)
def test_model_block_decks_refuse_garbled_netlist(name, tmp_path):
    for block in (bench.transfer, bench.sense, bench.offset, bench.converter, bench.mismatch):
        with pytest.raises(measure.MeasureError):
            block(tmp_path, "header.spice", str(CASES / name))
