* ---------------------------------------------------------------------------
* rms_core.sp : detector core level cell
* ---------------------------------------------------------------------------
.include rms_vi.sp
.include rms_rect.sp
.include rms_filt.sp

.subckt rms_core RFIN DET IREF PD_N VDD VSS
xvi   RFIN x IREF PD_N VDD VSS rms_vi
xrect x DET IREF PD_N VDD VSS rms_rect
xfilt DET VSS rms_filt

* estimated wire loads
cwire_rfin RFIN VSS 3f
.ends rms_core
