import numpy as np
import pytest

from phalanxpad import gmid

THERMAL_VOLTAGE = 0.02585
SLOPE = 1.3
THRESHOLD = 0.45
SPECIFIC_CURRENT = 2e-7


def write_ekv_table(table_dir, device="nfet_01v8", length=1.0, section="tt"):
    # EKV drain current, so gm/ID falls from 1/(n UT) in weak inversion
    vgs = np.linspace(0.0, 1.8, 361)
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL_VOLTAGE)
    softplus = np.log1p(np.exp(x))
    id_w = SPECIFIC_CURRENT * softplus**2
    gm_w = SPECIFIC_CURRENT * 2 * softplus / (1 + np.exp(-x)) / (2 * SLOPE * THERMAL_VOLTAGE)
    gm_id = gm_w / id_w
    np.savez(
        table_dir / gmid.table_name(device, length, section),
        vgs=vgs,
        id_w=id_w,
        gm_id=gm_id,
        gm_gds=np.full_like(vgs, 100.0),
        ft=np.full_like(vgs, 1e9),
    )
    return vgs, id_w, gm_id


def test_lookup_inverts_table(tmp_path):
    vgs, id_w, gm_id = write_ekv_table(tmp_path)
    for index in (150, 200, 260):
        print(f"gm/ID {gm_id[index]:.2f}: expect {id_w[index]:.4g} A/um at {vgs[index]:.3f} V")
        density = gmid.lookup("nfet_01v8", 1.0, gm_id[index], "id_w", table_dir=tmp_path)
        gate = gmid.lookup("nfet_01v8", 1.0, gm_id[index], "vgs", table_dir=tmp_path)
        assert density == pytest.approx(id_w[index], rel=0.01)
        assert gate == pytest.approx(vgs[index], abs=1e-3)


def test_lookup_rejects_gm_id_beyond_weak_inversion(tmp_path):
    write_ekv_table(tmp_path)
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", 1.0, 1.1 / (SLOPE * THERMAL_VOLTAGE), table_dir=tmp_path)


def test_missing_table_fails(tmp_path):
    write_ekv_table(tmp_path)
    with pytest.raises(FileNotFoundError):
        gmid.lookup("nfet_01v8", 2.0, 10.0, table_dir=tmp_path)
    with pytest.raises(FileNotFoundError):
        gmid.lookup("nfet_01v8", 1.0, 10.0, section="ss", table_dir=tmp_path)
