"""Front end to the kit's SG13_dev PCell library, run headless through klayout.db."""

import shutil
import sys
import tempfile

import klayout.db as db

from jointcells.pdk import FINGER_GRID_NM, load_kit

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

MOS_DEVICES = {"nmos", "pmos", "nmosHV", "pmosHV"}
LENGTH_PARAMETERS = {"w", "l", "ws", "le", "we", "ps"}

# layers each device must come back with; a PCell that fails part way leaves some out
EXPECTED_LAYERS = {
    "nmos": ["Activ", "GatPoly", "Cont", "Metal1"],
    "pmos": ["Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"],
    "nmosHV": ["Activ", "GatPoly", "Cont", "Metal1", "ThickGateOx"],
    "pmosHV": ["Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "ThickGateOx"],
    "rppd": ["GatPoly", "PolyRes", "pSD", "SalBlock", "EXTBlock", "Cont", "Metal1"],
    "cmim": ["MIM", "Metal5", "Vmim", "TopMetal1"],
    "npn13G2": ["Activ", "EmWind", "TRANS", "pSD", "Cont", "Metal1", "Via1", "Metal2"],
    "ptap1": ["Activ", "pSD", "Cont", "Metal1"],
    "ntap1": ["Activ", "NWell", "Cont", "Metal1"],
}


class PCellError(RuntimeError):
    """A PCell that could not be made, or came back empty or partial."""


_library = None


def library():
    """The SG13_dev library, registered once per process."""
    global _library
    if _library is not None:
        return _library
    kit = load_kit()
    python_dir = kit.klayout_dir / "python"
    for path in (python_dir, python_dir / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # the kit writes preprocessed modules under fixed names in the temp folder, which races between
    # processes, so each import gets a folder of its own
    shared_temp = tempfile.tempdir
    private_temp = tempfile.mkdtemp(prefix="jointcells-pcell-")
    tempfile.tempdir = private_temp
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers the library
    except Exception as error:
        raise PCellError(f"the kit's PCell library could not be loaded from {python_dir}: {error}") from error
    finally:
        tempfile.tempdir = shared_temp
        shutil.rmtree(private_temp, ignore_errors=True)
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise PCellError(f"library {LIBRARY} was not registered by the kit's PCell package")
    _library = found
    return found


def new_layout():
    layout = db.Layout()
    layout.dbu = load_kit().dbu_um
    layout.technology_name = TECHNOLOGY
    return layout


def um_string(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def snapped_parameters(device, parameters):
    """Lengths on the 5 nm grid and MOS finger widths on 10 nm, as the PCells want them."""
    kit = load_kit()
    result = dict(parameters)
    lengths_nm = {}
    for name, value in parameters.items():
        if name in LENGTH_PARAMETERS:
            if isinstance(value, str):
                raise PCellError(f"{device}: give {name} in um as a number, not {value!r}")
            lengths_nm[name] = kit.snap(float(value))
            if lengths_nm[name] <= 0:
                raise PCellError(f"{device}: {name} = {value} um is not a positive length")
    if device in MOS_DEVICES and "w" in lengths_nm:
        fingers = int(parameters.get("ng", 1))
        if fingers < 1:
            raise PCellError(f"{device}: ng = {fingers} is not a finger count")
        finger_nm = int(round(lengths_nm["w"] / fingers / FINGER_GRID_NM)) * FINGER_GRID_NM
        lengths_nm["w"] = finger_nm * fingers
        result["ng"] = fingers
    for name, nm in lengths_nm.items():
        result[name] = um_string(nm)
    return result, lengths_nm


def checked_length(device, what, value_um, least_um):
    """A length in nm on the grid, refused as text or below the kit minimum."""
    kit = load_kit()
    if isinstance(value_um, str) or value_um is None:
        raise PCellError(f"{device} {what} must be a length in um, not {value_um!r}")
    nm = kit.snap(float(value_um))
    if nm < kit.snap(least_um):
        raise PCellError(f"{device} {what} = {value_um} um is under the kit minimum of {least_um} um")
    return nm


def layer_region(layout, cell, name):
    number, datatype = load_kit().layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def place(layout, device, **parameters):
    """A variant cell of one SG13_dev PCell, with snapped lengths, checked for the layers it must hold."""
    if device not in EXPECTED_LAYERS:
        raise PCellError(f"device {device!r} is not one that jointcells draws")
    library()
    values, lengths_nm = snapped_parameters(device, parameters)
    cell = layout.create_cell(device, LIBRARY, values)
    if cell is None:
        raise PCellError(f"{device} {values}: the library made no cell")
    missing = [name for name in EXPECTED_LAYERS[device] if layer_region(layout, cell, name).is_empty()]
    if missing:
        raise PCellError(f"{device} {values}: the PCell came back without {', '.join(missing)}")
    if device in MOS_DEVICES:
        fingers = values["ng"]
        contacted = layer_region(layout, cell, "Cont").merged().interacting(
            layer_region(layout, cell, "Activ")).count()
        metal_rails = layer_region(layout, cell, "Metal1").merged().count()
        if metal_rails < fingers + 1 or contacted == 0:
            raise PCellError(f"{device} {values}: {metal_rails} contacted source and drain rails for "
                             f"{fingers} fingers; the PCell dropped contacts")
    return cell

