* ---------------------------------------------------------------------------
* rms_core.sp : detector core level cell
* ---------------------------------------------------------------------------
.include rms_vi.sp
.include rms_rect.sp
.include rms_filt.sp

.subckt rms_core RFIN DET IREF PD_N VDD VSS
xvi   RFIN x trim IREF PD_N VDD VSS rms_vi
xrect x DET trim IREF PD_N VDD VSS rms_rect
xfilt DET VSS rms_filt
.ends rms_core
