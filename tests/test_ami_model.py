"""AMI model tests"""

import ctypes
import functools
import re
import subprocess
from ctypes import c_double
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from traits.api import TraitError

from ami import ami_file, tables
from model.ffe import ffe_pulse
from model.response import UI, Pulse

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "ami" / "notch_tx.so"
AMI_FILE = ROOT / "ami" / "notch_tx.ami"
SYMBOL_CSV = ROOT / "ami" / tables.SYMBOL_CSV
HEADER = ROOT / "ami" / tables.HEADER
STEP = 2.5e-12
TOLERANCE = 0.01
SIM_CORNERS = {"tt": "typ", "ss_hot": "min", "ff_cold": "max"}
SETTINGS = [(0, 0), "default", (4, 8)]
CHUNKS = (37, 5, 160, 1, 91)


@pytest.fixture(scope="module")
def library():
    print("building the AMI model with make ami-model")
    result = subprocess.run(["make", "-s", "ami-model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"make ami-model failed:\n{result.stdout}{result.stderr}"
    assert LIBRARY.is_file(), f"make ami-model left no {LIBRARY}"
    return str(LIBRARY)


@pytest.fixture(scope="module")
def symbols():
    times, responses = tables.read_symbols(SYMBOL_CSV)
    assert times[1] - times[0] == pytest.approx(STEP)
    return responses


@functools.cache
def row_ui():
    """Rows long enough for the longest symbol response with its FFE taps and the hold, and two UI more."""
    times, _ = tables.read_symbols(SYMBOL_CSV)
    return int(np.ceil(times.size * STEP / UI)) + 5


def configurator():
    return AMIParamConfigurator(AMI_FILE.read_text())


def defaults():
    config = configurator()
    return tuple(config.fetch_param_val(["Model_Specific", name]) for name in ("pre_slices", "post_slices"))


def setting_of(setting):
    return defaults() if setting == "default" else setting


def initializer(params, info, step=STEP, bit_time=UI, channel=None):
    init = AMIModelInitializer(params, info_params=info, sample_interval=c_double(step), bit_time=c_double(bit_time))
    if channel is None:
        channel = np.zeros(row_ui() * round(UI / step))
    init.channel_response = channel
    return init


def configured(corner, pre, post):
    config = configurator()
    config.sim_corner = SIM_CORNERS[corner]
    config.set_param_val(["Model_Specific", "pre_slices"], pre)
    config.set_param_val(["Model_Specific", "post_slices"], post)
    return config


def one_ui_channel(step):
    """Channel whose response is a one-UI pulse, a unit impulse in V/s at each sample of the first UI."""
    count = round(UI / step)
    channel = np.zeros(row_ui() * count)
    channel[:count] = 1 / step
    return channel


def expected_pulse(symbol, pre, post, step, size):
    """The stored symbol response on the grid of step, with the FFE of model/ffe.py."""
    if step != STEP:
        table_times = STEP * np.arange(symbol.size)
        symbol = np.interp(step * np.arange(int(np.ceil(table_times[-1] / step)) + 1), table_times, symbol)
    values = ffe_pulse(Pulse(0.0, step, symbol), pre, post).values
    return np.pad(values, (0, max(0, size - values.size)))[:size]


def worst_error(result, expected):
    return float(np.max(np.abs(result - expected)) / np.max(np.abs(expected)))


def message(model):
    return (model.msg or b"").decode()


def init_pulse(library, corner, pre, post, step=STEP):
    config = configured(corner, pre, post)
    model = AMIModel(library)
    model.initialize(initializer(config.input_ami_params, config.info_ami_params, step, channel=one_ui_channel(step)))
    return model, np.array(model.initOut) * step


def getwave_pulse(library, corner, pre, post, step=STEP, chunks=CHUNKS):
    config = configured(corner, pre, post)
    model = AMIModel(library)
    model.initialize(initializer(config.input_ami_params, config.info_ami_params, step))
    wave = np.zeros(row_ui() * round(UI / step))
    wave[:round(UI / step)] = 1.0

    # Feed the wave in chunks of unequal size, each one AMI_GetWave call
    outputs = []
    start = 0
    for size in (*chunks, wave.size):
        piece = wave[start:start + size]
        if piece.size == 0:
            break
        bits = piece.size // round(UI / step) + 1
        output, _, _ = model.getWave(piece, bits_per_call=bits)
        outputs.append(output)
        start += piece.size
    return model, np.concatenate(outputs)


def test_ami_file_parameters():
    print(f"{AMI_FILE.name}: reserved and model-specific parameters, each read without a warning")
    config = configurator()
    assert config.ami_parsing_errors == []
    assert config.root_name == "notch_tx"

    reserved = config.info_ami_params
    assert set(reserved) == {"AMI_Version", "Init_Returns_Impulse", "GetWave_Exists"}
    assert (reserved["AMI_Version"].pusage, reserved["AMI_Version"].ptype) == ("Info", "String")
    assert reserved["AMI_Version"].pvalue == "7.0"
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True

    specific = config.model_specific_dict
    assert set(specific) == {"pre_slices", "post_slices", "corner"}
    for name, high in (("pre_slices", 4), ("post_slices", 8)):
        param = specific[name]
        print(f"{name}: Integer Range {param.pmin} to {param.pmax}, default {param.pvalue}")
        assert (param.pusage, param.ptype, param.pformat) == ("In", "Integer", "Range")
        assert (param.pmin, param.pmax) == (0, high)
    corner = specific["corner"]
    assert (corner.pusage, corner.ptype, corner.pformat) == ("In", "String", "Corner")
    assert corner.pcorners == {"typ": "tt", "min": "ss_hot", "max": "ff_cold"}
    assert set(config.input_ami_params) == {"root_name", "pre_slices", "post_slices", "corner"}


def test_defaults_agree(library):
    pre, post = defaults()
    print(f"the .ami default pre {pre} post {post} is the table's and the model's own")
    text = HEADER.read_text()
    assert int(re.search(r"default_pre_slices = (\d+);", text)[1]) == pre
    assert int(re.search(r"default_post_slices = (\d+);", text)[1]) == post

    # Send no parameters, so that the model takes its own defaults
    model = AMIModel(library)
    model.initialize(initializer({"root_name": "notch_tx"}, configurator().info_ami_params,
                                 channel=one_ui_channel(STEP)))
    assert f"corner tt, pre_slices {pre}, post_slices {post}," in message(model)
    _, chosen = init_pulse(library, "tt", pre, post)
    assert np.array_equal(np.array(model.initOut) * STEP, chosen)


@pytest.mark.parametrize("corner", tables.CORNERS)
@pytest.mark.parametrize("setting", SETTINGS)
def test_init_known_answer(library, symbols, corner, setting):
    pre, post = setting_of(setting)
    model, result = init_pulse(library, corner, pre, post)
    worst = worst_error(result, expected_pulse(symbols[corner], pre, post, STEP, result.size))
    print(f"AMI_Init {corner} pre {pre} post {post}: {message(model)}; worst error {worst * 100:.4f} % of the peak")
    assert f"corner {corner}, pre_slices {pre}, post_slices {post}," in message(model)
    assert worst <= TOLERANCE


@pytest.mark.parametrize("corner", tables.CORNERS)
@pytest.mark.parametrize("setting", SETTINGS)
def test_getwave_known_answer(library, symbols, corner, setting):
    pre, post = setting_of(setting)
    model, result = getwave_pulse(library, corner, pre, post)
    worst = worst_error(result, expected_pulse(symbols[corner], pre, post, STEP, result.size))
    print(f"AMI_GetWave {corner} pre {pre} post {post} in chunks of {CHUNKS} and the rest: "
          f"worst error {worst * 100:.4f} % of the peak")
    assert worst <= TOLERANCE


def test_getwave_chunks_agree(library):
    print("AMI_GetWave gives the same wave in one call as in chunks of 1, 7 and 33 samples")
    _, whole = getwave_pulse(library, "ss_hot", 4, 8, chunks=())
    for size in (1, 7, 33):
        _, pieces = getwave_pulse(library, "ss_hot", 4, 8, chunks=(size,) * (whole.size // size))
        assert np.allclose(pieces, whole, rtol=0, atol=1e-12)


@pytest.mark.parametrize("step", [1.25e-12, 5e-12])
def test_other_sample_interval(library, symbols, step):
    for corner, (pre, post) in (("tt", setting_of("default")), ("ss_hot", (4, 8))):
        model, result = init_pulse(library, corner, pre, post, step)
        worst = worst_error(result, expected_pulse(symbols[corner], pre, post, step, result.size))
        print(f"AMI_Init at {step * 1e12:g} ps, {corner} pre {pre} post {post}: {message(model)}; "
              f"worst error {worst * 100:.4f} % of the peak")
        assert f"{round(UI / step)} samples a UI" in message(model)
        assert worst <= TOLERANCE

        _, waved = getwave_pulse(library, corner, pre, post, step)
        worst = worst_error(waved, expected_pulse(symbols[corner], pre, post, step, waved.size))
        print(f"AMI_GetWave at {step * 1e12:g} ps, {corner}: worst error {worst * 100:.4f} % of the peak")
        assert worst <= TOLERANCE


def test_instances_are_independent(library, symbols):
    print("two instances at different corners, with their AMI_GetWave calls interleaved")
    first = configured("tt", 0, 0)
    second = configured("ff_cold", 4, 8)
    models = [AMIModel(library), AMIModel(library)]
    for model, config in zip(models, (first, second)):
        model.initialize(initializer(config.input_ami_params, config.info_ami_params))
    wave = np.zeros(row_ui() * 16)
    wave[:16] = 1.0
    outputs = [[], []]
    for start in range(0, wave.size, 48):
        for index, model in enumerate(models):
            output, _, _ = model.getWave(wave[start:start + 48], bits_per_call=3)
            outputs[index].append(output)
    for index, (corner, pre, post) in enumerate((("tt", 0, 0), ("ff_cold", 4, 8))):
        result = np.concatenate(outputs[index])
        assert worst_error(result, expected_pulse(symbols[corner], pre, post, STEP, result.size)) <= TOLERANCE


def test_malformed_ami_file():
    print("a .ami file with an unclosed tree, and one without GetWave_Exists, are refused")
    text = AMI_FILE.read_text()
    with pytest.raises(RuntimeError, match="Expected"):
        AMIParamConfigurator(text.rstrip().rstrip(")"))
    missing = re.sub(r"\(GetWave_Exists [^\n]*\n", "", text)
    assert missing != text
    with pytest.raises(RuntimeError, match="GetWave_Exists"):
        AMIParamConfigurator(missing)


def test_configurator_refuses_out_of_range():
    print("pyibis-ami refuses pre_slices 9 and post_slices -1 against the .ami ranges")
    config = configurator()
    with pytest.raises(TraitError):
        config.set_param_val(["Model_Specific", "pre_slices"], 9)
    with pytest.raises(TraitError):
        config.set_param_val(["Model_Specific", "post_slices"], -1)


@pytest.mark.parametrize("params, expected", [
    ({"pre_slices": 9}, "pre_slices 9 is out of its range 0 to 4"),
    ({"post_slices": 9}, "post_slices 9 is out of its range 0 to 8"),
    ({"pre_slices": "two"}, "pre_slices two is not an integer"),
    ({"corner": "nokit"}, "corner nokit is not one of tt, ss_hot, ff_cold"),
    ({"gain": 3}, "unknown parameter gain"),
    ({"pre_slices": [1, 2]}, "malformed parameter string at character"),
    ({"pre_slices": {"inner": 1}}, "malformed parameter string at character"),
])
def test_model_refuses_parameters(library, params, expected):
    model = AMIModel(library)
    config = configurator()
    model.initialize(initializer({"root_name": "notch_tx", **params}, config.info_ami_params,
                                 channel=one_ui_channel(STEP)))
    print(f"{model.ami_params_in.decode()}: {message(model)}")
    assert expected in message(model)
    assert not np.any(model.initOut)

    # Check that the failed instance passes no wave either
    output, _, _ = model.getWave(np.ones(64), bits_per_call=4)
    assert not np.any(output)


@pytest.mark.parametrize("step, bit_time, expected", [
    (STEP, 50e-12, "bit time 50 ps is not 40 ps within 1 %; the response was measured at 25 GBd"),
    (STEP, 39e-12, "bit time 39 ps is not 40 ps within 1 %"),
    (3e-12, UI, "the bit time of 40 ps is not a whole number of 3 ps samples"),
])
def test_model_refuses_timing(library, step, bit_time, expected):
    model = AMIModel(library)
    config = configurator()
    model.initialize(initializer(config.input_ami_params, config.info_ami_params, step, bit_time,
                                 channel=np.full(400, 1 / step)))
    print(f"sample {step * 1e12:g} ps, bit time {bit_time * 1e12:g} ps: {message(model)}")
    assert expected in message(model)
    assert not np.any(model.initOut)


def test_missing_library(tmp_path):
    missing = tmp_path / "notch_tx.so"
    print(f"loading {missing}, which does not exist")
    with pytest.raises(OSError, match=re.escape(str(missing))):
        AMIModel(str(missing))


def test_return_codes_and_aggressors(library):
    print("AMI_Init returns 1 on success and 0 on failure, and filters every aggressor row")
    dll = ctypes.CDLL(library)
    dll.AMI_Init.restype = ctypes.c_long
    dll.AMI_Init.argtypes = [ctypes.POINTER(c_double), ctypes.c_long, ctypes.c_long, c_double, c_double,
                             ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
                             ctypes.POINTER(ctypes.c_char_p)]
    dll.AMI_Close.argtypes = [ctypes.c_void_p]
    row = 256

    def run(text):
        matrix = (c_double * (2 * row))()
        matrix[0] = matrix[row + 16] = 1 / STEP
        out, handle, note = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
        status = dll.AMI_Init(matrix, row, 1, STEP, UI, text, ctypes.byref(out), ctypes.byref(handle),
                              ctypes.byref(note))
        result = (status, np.array(matrix[:]), note.value.decode(), out.value.decode())
        assert dll.AMI_Close(handle) == 1
        return result

    status, matrix, note, out = run(b'(notch_tx (pre_slices 2)(post_slices 5)(corner "ss_hot"))')
    print(f"success: status {status}, {note}, parameters out {out}")
    assert status == 1 and out == "(notch_tx)"
    assert np.allclose(matrix[row + 16:], matrix[:row - 16], rtol=0, atol=1e-6 * np.max(np.abs(matrix)))
    assert np.any(matrix[row:])

    status, matrix, note, _ = run(b"(notch_tx (corner nokit))")
    print(f"failure: status {status}, {note}")
    assert status == 0 and "corner nokit" in note
    assert not np.any(matrix)


def smooth_symbol(width=6e-12, length=128):
    times = STEP * np.arange(length)
    edges = [0.5 * (1 + np.tanh((times - start) / width)) for start in (2 * UI, 3 * UI)]
    return edges[0] - edges[1]


def rippled_symbol(symbol, amplitude=0.01):
    """The symbol response whose step carries a tone at the bit rate over UIs 5 and 6."""
    step = tables.step_response(symbol, 16)
    index = np.arange(step.size)
    step = step + amplitude * np.sin(2 * np.pi * index / 16) * ((index >= 80) & (index < 112))
    return step - np.r_[np.zeros(16), step[:-16]]


def test_write_tables_round_trip(tmp_path):
    print("write_tables: the CSV holds the symbol responses and the header's impulses hold back to them")
    symbols = {corner: smooth_symbol(width) for corner, width in zip(tables.CORNERS, (5e-12, 7e-12, 4e-12))}
    symbols["ss_hot"] = symbols["ss_hot"][:112]
    header, table = tables.write_tables(tmp_path, symbols, STEP, {"pre": 2, "post": 5}, ["made by a test"])
    assert header.read_text().startswith("// made by a test\n")
    assert table.read_text().startswith("# made by a test\n")

    times, written = tables.read_symbols(table)
    assert times.size == 128
    for corner in tables.CORNERS:
        size = symbols[corner].size
        assert np.array_equal(written[corner][:size], symbols[corner])
        assert not np.any(written[corner][size:])

        # Hold each impulse for one UI
        row = re.search(rf"impulse_{corner}\[\] = \{{(.*?)\}};", header.read_text(), re.S)[1]
        impulse = np.array([float(value) for value in row.replace("\n", " ").split(",")])
        assert impulse.size == size
        held = np.convolve(impulse, np.ones(16))[:size] * STEP
        assert np.allclose(held, symbols[corner], rtol=0, atol=1e-12)
    assert "default_pre_slices = 2;" in header.read_text()

    # Compile the model against the written header, beside a copy of the source so that it takes that header
    source = tmp_path / "notch_tx.cpp"
    source.write_text((ROOT / "ami" / "notch_tx.cpp").read_text())
    result = subprocess.run(["g++", "-std=c++17", "-Wall", "-Wextra", "-Werror", "-fsyntax-only", str(source)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("change, error", [
    (lambda symbols: symbols.pop("ff_cold"), "exactly tt, ss_hot, ff_cold"),
    (lambda symbols: symbols.update(ff_cold=0.5 * symbols["ff_cold"]), "ff_cold step response ends 50.00 %"),
    (lambda symbols: symbols.update(tt=symbols["tt"][:40]), "tt step response ends"),
    (lambda symbols: symbols.update(tt=np.full(128, np.nan)), "not finite"),
    (lambda symbols: symbols.update(ss_hot=rippled_symbol(symbols["ss_hot"])), "ss_hot step response ripples by 1.00 %"),
])
def test_write_tables_refuses(tmp_path, change, error):
    symbols = {corner: smooth_symbol() for corner in tables.CORNERS}
    change(symbols)
    print(f"write_tables refuses: {error}")
    with pytest.raises(ValueError, match=error):
        tables.write_tables(tmp_path, symbols, STEP, {"pre": 1, "post": 8}, ["made by a test"])
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("defaults, error", [
    ({"pre": 5, "post": 0}, ValueError),
    ({"pre": 1}, ValueError),
    ({"pre": 1.0, "post": 8}, TypeError),
])
def test_writers_refuse_defaults(tmp_path, defaults, error):
    print(f"write_tables and write_ami refuse the defaults {defaults}")
    symbols = {corner: smooth_symbol() for corner in tables.CORNERS}
    with pytest.raises(error):
        tables.write_tables(tmp_path, symbols, STEP, defaults, ["made by a test"])
    with pytest.raises(error):
        ami_file.write_ami(tmp_path / "notch_tx.ami", defaults, ["made by a test"])


def test_write_ami(tmp_path):
    print("write_ami at pre 0 post 3 gives a file that pyibis-ami reads without a warning")
    path = ami_file.write_ami(tmp_path / "notch_tx.ami", {"pre": 0, "post": 3}, ["made by a test", "second line"])
    text = path.read_text()
    assert text.startswith("| made by a test\n| second line\n(notch_tx\n")
    config = AMIParamConfigurator(text)
    assert config.ami_parsing_errors == []
    assert config.input_ami_params == {"root_name": "notch_tx", "pre_slices": 0, "post_slices": 3, "corner": "tt"}
