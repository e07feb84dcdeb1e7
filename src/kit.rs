//! Paths into the IHP sg13g2 kit under $PDK_ROOT.

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

pub const KIT: &str = "ihp-sg13g2";

#[derive(Debug, Clone)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// The kit below $PDK_ROOT; fails when the variable or the folder is missing.
    pub fn from_env() -> Result<Kit> {
        let pdk_root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
        Kit::at(Path::new(&pdk_root))
    }

    pub fn at(pdk_root: &Path) -> Result<Kit> {
        let root = pdk_root.join(KIT);
        if !root.is_dir() {
            bail!("kit {} not found under {}", KIT, pdk_root.display());
        }
        Ok(Kit { root })
    }

    pub fn stdcell(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell")
    }

    pub fn gds(&self) -> PathBuf {
        self.stdcell().join("gds/sg13g2_stdcell.gds")
    }

    pub fn spice(&self) -> PathBuf {
        self.stdcell().join("spice/sg13g2_stdcell.spice")
    }

    pub fn lef(&self) -> PathBuf {
        self.stdcell().join("lef/sg13g2_stdcell.lef")
    }

    /// Kit Liberty of one PVT, for example "typ_1p20V_25C"
    pub fn liberty(&self, pvt: &str) -> PathBuf {
        self.stdcell().join(format!("lib/sg13g2_stdcell_{pvt}.lib"))
    }

    pub fn magicrc(&self) -> PathBuf {
        self.root.join("libs.tech/magic/ihp-sg13g2.magicrc")
    }

    pub fn magic_tech(&self) -> PathBuf {
        self.root.join("libs.tech/magic/ihp-sg13g2.tech")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }

    pub fn ngspice_models(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models")
    }

    /// The MOS corner library, cornerMOSlv.lib
    pub fn mos_corner_lib(&self) -> PathBuf {
        self.ngspice_models().join("cornerMOSlv.lib")
    }

    pub fn osdi(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/osdi")
    }
}
